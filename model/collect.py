"""python3 -m model.collect RUN NOMINAL --commit C --command TEXT ... --ck CK.csv --ckb CKB.csv

Collects a `pi` bench run over mismatch samples (RUN, signoff's --out) and its nominal run at the
same corner (NOMINAL) into two seeds tables (seeds.py), ck's and ckb's. ck's phases are each run's
own (pi_phases.csv). The bench writes no ckb phases, so they are read from its sweep record
(pi/sweep.dat: time and value pairs of the line input, ck, ckb, late) by the bench's rule: at code
(FIRST + j) mod 64, the last rise in (start_j + READ_FROM, SWEEP_T0 + (j + 1) HOLD], start_0 = 0,
start_j = SWEEP_T0 + j HOLD, as a phase after the line input's last rise before it (the pi bench's
schedule of commit d5b42bc, whose runs made the committed tables; the bench now holds odd codes 2T + LSB
and reads ckb only at its long holds, so its later runs do not give ckb at every code). The same rule
must give ck's phases as pi_phases.csv holds them, and each run's DNL and INL from its ck column
must agree with what it printed (command.log); the printed figures go into the ck table's opening
comment, with the commands and the commit, so that the agreement can be checked from the table
alone. A sample folder without its phases, record or figures fails the collection.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .clocking import PI_CODES, T
from .seeds import PS, linearity

AGREE_LSB = 2e-3          # printed figures have 4 decimals, the phases 4 decimals of a ps
AGREE_PS = 2e-3           # ck read again from the record against pi_phases.csv (4 decimals)
SWEEP_T0, HOLD, READ_FROM, FIRST = 4e-9, 3e-9, 2e-9, 4      # the pi bench's sweep (benches/pi.py)


def rises(t, v, level):
    """Rising crossings of level, linear between points."""
    s = v - level
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k])


def sweep_phases(record, vdd):
    """(ck, ckb) rising phases (s) at the 64 codes from the sweep record, by the bench's rule."""
    data = np.loadtxt(record, ndmin=2)
    if data.shape[1] < 8:
        raise ValueError(f"{record}: four (time, value) pairs expected")
    t, line_in = data[:, 0], data[:, 1]
    reference = rises(t, line_in, 0.0)
    out = []
    for wave in (data[:, 3], data[:, 5]):
        edges, phases = rises(t, wave, vdd / 2), np.full(PI_CODES, np.nan)
        for j in range(PI_CODES):
            lo = (0.0 if j == 0 else SWEEP_T0 + j * HOLD) + READ_FROM
            read = edges[(edges > lo) & (edges <= SWEEP_T0 + (j + 1) * HOLD)]
            before = reference[reference <= read[-1]] if len(read) else []
            if len(before) == 0:
                raise ValueError(f"{record}: no edge or no line input rise before it at code {(FIRST + j) % PI_CODES}")
            phases[(FIRST + j) % PI_CODES] = (read[-1] - before[-1]) % T
        out.append(phases)
    return out


def read_run(folder):
    """(ck phases s, ckb phases s, {dnl_lsb, inl_lsb} as printed) of one pi bench run folder."""
    folder = Path(folder)
    csv, log, record, header = (folder / "pi_phases.csv", folder / "command.log", folder / "pi/sweep.dat",
                                folder / "header.spice")
    for path in (csv, log, record, header):
        if not path.is_file():
            raise ValueError(f"{folder}: {path.relative_to(folder)} missing (the run did not finish)")
    data = np.loadtxt(csv, delimiter=",", skiprows=1, ndmin=2)
    if data.shape != (PI_CODES, 2) or not np.array_equal(data[:, 0], np.arange(PI_CODES)):
        raise ValueError(f"{csv}: 64 rows of code,ck_phase_ps expected")
    vdd = re.findall(r"^\.param vdd=([0-9.eE+-]+)", header.read_text(), re.M)
    if len(vdd) != 1:
        raise ValueError(f"{header}: no single .param vdd")
    ck, ckb = sweep_phases(record, float(vdd[0]))
    worst = np.max(np.abs((ck - data[:, 1] * PS + T / 2) % T - T / 2))
    if worst > AGREE_PS * PS:
        raise ValueError(f"{record}: ck read again differs from pi_phases.csv by {worst / PS:.4f} ps")
    printed = {}
    for line in log.read_text(errors="replace").splitlines():
        name, _, value = line.partition(" = ")
        if name in ("dnl_lsb", "inl_lsb"):
            printed[name] = float(value)
    if len(printed) != 2:
        raise ValueError(f"{log}: dnl_lsb or inl_lsb not printed")
    return data[:, 1] * PS, ckb, printed


def collect(run, nominal, commit, commands):
    """The two tables' texts (ck, ckb) from a samples run and a nominal run (signoff --out folders)."""
    samples = {}
    for folder in Path(run, "spec/pi").glob("*_sample_*"):
        samples[int(folder.name.rsplit("_", 1)[1])] = folder
    nominal_runs = [p for p in Path(nominal, "spec/pi").iterdir() if p.is_dir() and "_sample_" not in p.name] \
        if Path(nominal, "spec/pi").is_dir() else []
    if not samples:
        raise ValueError(f"{run}: no sample folders under spec/pi")
    if len(nominal_runs) != 1:
        raise ValueError(f"{nominal}: one nominal run folder under spec/pi expected, found {len(nominal_runs)}")
    columns = [("nominal", nominal_runs[0])] + [(f"seed{s}", samples[s]) for s in sorted(samples)]
    ck, ckb, printed = [], [], {"dnl_lsb": [], "inl_lsb": []}
    for name, folder in columns:
        phases, phases_b, figures = read_run(folder)
        dnl, inl = linearity(phases)
        for key, mine in (("dnl_lsb", dnl), ("inl_lsb", inl)):
            if abs(mine - figures[key]) > AGREE_LSB:
                raise ValueError(f"{folder}: {key} {mine:.4f} from its phases, {figures[key]:.4f} printed")
            printed[key].append(figures[key])
        ck.append(phases / PS)
        ckb.append(phases_b / PS)
    made = [f"#   {command}" for command in commands] + [f"# on commit {commit}, with pi_ring's layout from make layout."]
    head = [",".join(["code"] + [name for name, _ in columns])]
    ck_lines = ["# Generated by python3 -m model.collect from the pi bench's runs, not edited. ck's rising phase",
                "# at the slicers (ps after the line input's rise, mod 1000) against PI code, the nominal run",
                "# and each mismatch sample (seed), as each run wrote it. Made by:"] + made
    ck_lines += [f"# {key} as printed, column by column: " + " ".join(f"{v:.4f}" for v in values)
                 for key, values in printed.items()]
    ckb_lines = ["# Generated by python3 -m model.collect from the pi bench's runs, not edited. ckb's rising",
                 "# phase at the slicers (ps after the line input's rise, mod 1000) against PI code, the nominal",
                 "# run and each mismatch sample (seed), read from each run's sweep record by the bench's rule",
                 "# for ck (the same rule gave every run's ck phases to 0.002 ps). Made by:"] + made

    def text(lines, columns_ps):
        table = np.column_stack(columns_ps)
        rows = [",".join([str(c)] + [f"{v:.4f}" for v in row]) for c, row in enumerate(table)]
        return "\n".join(lines + head + rows) + "\n"
    return text(ck_lines, ck), text(ckb_lines, ckb)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.collect", description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the samples run (signoff's --out)")
    parser.add_argument("nominal", help="the nominal run at the same corner (signoff's --out)")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", action="append", required=True, help="a command that made the runs")
    parser.add_argument("--ck", required=True, help="ck's seeds table to write")
    parser.add_argument("--ckb", required=True, help="ckb's seeds table to write")
    args = parser.parse_args(argv)
    itself = (f"python3 -m model.collect {args.run} {args.nominal} --commit {args.commit} --ck {args.ck} "
              f"--ckb {args.ckb}, with the line(s) above as --command")
    try:
        ck, ckb = collect(args.run, args.nominal, args.commit, args.command + [itself])
    except (OSError, ValueError) as failure:
        sys.stderr.write(f"model.collect: {failure}\n")
        return 1
    Path(args.ck).write_text(ck)
    Path(args.ckb).write_text(ckb)
    return 0


if __name__ == "__main__":
    sys.exit(main())
