Generated, not edited: the model's tables for the logic bench in pair mode, three draws (draw1, draw2, draw3) of 16 bits on 8 clock paths (line 2p and 2p + 1 of each table on clock path p; their pd_late.mem and dac_lock.mem lines are the path's), written from tests/cases/measure_tt.json and the pi bench's mismatch seeds (tests/cases/pi_phase_seeds_tt.csv, pi_ckb_phase_seeds_tt.csv) by `python3 -m model tests/cases/measure_tt.json --tables tests/cases/model_tables_tt_pair --pair`.
