* rx_pad (behavioural view): data or clock pad, ESD and series CDM resistor, as ideal passives.
* Same name and ports as spice/rx_pad.spice; used only while the lane is closed on behavioural blocks.
* pad: 200 fF in all (pad metal plus both ESD diodes), the architecture's pad budget.
* in:  behind the 150 ohm CDM resistor, with the resistor's own and the wiring's capacitance.
* Unterminated: the far end's 50 ohm source termination absorbs the reflection.
.subckt rx_pad pad in vdd vss
Cpad  pad vss 200f    $ pad metal + ESD junctions, the architecture's 200 fF total at the pad
Rcdm  pad in  150     $ series CDM resistor, same value as the transistor view
Cin   in  vss 15f     $ in node: resistor body and wiring, within the 30 fF in-node budget
.ends rx_pad
