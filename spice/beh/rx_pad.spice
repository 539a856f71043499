* rx_pad (behavioural view): data or clock pad, ESD clamps and series CDM resistor, as ideal passives.
* Same name and ports as spice/rx_pad.spice; used only while the lane is closed on behavioural blocks.
* pad: 185 fF (pad metal plus both primary clamps); with the in node, 197 fF (budget 200 fF).
* in:  behind the 413 ohm CDM resistor, with the resistor's own and the wiring's capacitance.
* Values as the transistor view at tt (bench b_pad: 197.2 fF at the pad with in open, 12.1 fF at in,
* 413 ohm).
* Unterminated: the far end's 50 ohm source termination absorbs the reflection.
.subckt rx_pad pad in vdd vss
Cpad  pad vss 185f    $ pad metal + primary ESD clamps
Rcdm  pad in  413     $ series CDM resistor, same value as the transistor view at tt
Cin   in  vss 12f     $ in node: resistor tail, secondary clamps and wiring
.ends rx_pad
