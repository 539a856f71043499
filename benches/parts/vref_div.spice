* vref_div: the bench's mid-supply reference for the slicers' inm (bench part, not IP).
*
* Function: vref = vdd/2 at the corner's supply. Topology: two equal ideal resistors from vdd to
* vss, and decoupling split equally to vdd and to vss, so that vref stays at vdd/2 at every
* frequency (the capacitive divider matches the resistive one) and a supply step moves vref by
* half of it, as it moves the slicer's switching point.
* Sizes: 20 k each: 45 uA from vdd at 1.8 V, a source resistance of 10 k at DC. 10 pF each way:
* 20 pF on vref holds a slicer's kickback charge (tens of fC a decision, two slicers) to about
* a millivolt, well under the 20 mV kickback budget; 10 k x 20 pF = 200 ns, far below a bench's
* length, so vref sits at its operating point from t = 0 (set by the .op).
* Ideal R and C: a bench part, standing for an on-chip divider and MOS decoupling.
.subckt vref_div vref vdd vss
R1 vdd vref 20k       $ upper half of the divider
R2 vref vss 20k       $ lower half, equal: vref = vdd/2
C1 vref vdd 10p       $ decoupling to vdd, matches C2: AC divider = DC divider
C2 vref vss 10p       $ decoupling to vss: absorbs slicer kickback
.ends vref_div
