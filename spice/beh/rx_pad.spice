* rx_pad (behavioural view): data or clock pad, ESD and series CDM resistor, as ideal passives.
* Same name and ports as spice/rx_pad.spice; used only while the lane is closed on behavioural blocks.
* pad: 190 fF (pad metal plus both ESD diodes); with the in node, 200 fF: the architecture's budget.
* in:  behind the 410 ohm CDM resistor, with the resistor's own and the wiring's capacitance.
* Values as the transistor view at tt (bench b_pad: 200 fF at the pad with in open, 10.6 fF at in).
* Unterminated: the far end's 50 ohm source termination absorbs the reflection.
.subckt rx_pad pad in vdd vss
Cpad  pad vss 190f    $ pad metal + ESD junctions
Rcdm  pad in  410     $ series CDM resistor, same value as the transistor view at tt
Cin   in  vss 11f     $ in node: resistor tail, secondary diodes and wiring
.ends rx_pad
