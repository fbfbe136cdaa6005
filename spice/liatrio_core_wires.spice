* ----------------------------------------------------------------------------
* liatrio_core_wires.spice  estimated wire loads of the undrawn core
* ----------------------------------------------------------------------------
* Estimates for the schematic only. The core's level drops this part once the
* ring and band bank are drawn and extracted.

.subckt liatrio_core_wires A1 A2 A3 B1 B2 B3 SA SB W0 VSS

* ring nodes, stage 3 to stage 1 feedback included
CA1  A1  VSS  20f
CA2  A2  VSS  20f
CA3  A3  VSS  20f
CB1  B1  VSS  20f
CB2  B2  VSS  20f
CB3  B3  VSS  20f

* source nodes to the inductor at the core edge
CSA  SA  VSS  40f
CSB  SB  VSS  40f

* w0 route to the macro pin
CW0  W0  VSS  15f
.ends liatrio_core_wires
