* ----------------------------------------------------------------------------
* liatrio_core.spice  coupled rings, band bank and w0 taps
* ----------------------------------------------------------------------------
* Hand-written level above the leaf cells. Every ring node drives two
* w0_squarer inputs so the six nodes see the same load; only the copy on A1
* drives W0.

.include liatrio_core_routes.spice

.subckt liatrio_core A1 A2 A3 B1 B2 B3 SA SB VTUNE RUN RUNB BAND0 BAND1 BAND2
+ W0 VCORE VDDD VSS

* rings and band bank
xring  A1 A2 A3 B1 B2 B3 SA SB VTUNE RUN RUNB VCORE VSS  ring
xbank  A1 A2 A3 B1 B2 B3 BAND0 BAND1 BAND2 VCORE VSS    band_bank

* w0 taps, each against the antiphase node
xtapa1  VDDD VSS A1 B1 RUNB W0     w0_squarer
xtapa2  VDDD VSS A2 B2 RUNB TAPA2  w0_squarer
xtapa3  VDDD VSS A3 B3 RUNB TAPA3  w0_squarer
xtapb1  VDDD VSS B1 A1 RUNB TAPB1  w0_squarer
xtapb2  VDDD VSS B2 A2 RUNB TAPB2  w0_squarer
xtapb3  VDDD VSS B3 A3 RUNB TAPB3  w0_squarer

* routes between the placed cells
xroutes  A1 A2 A3 B1 B2 B3 SA SB W0 VSS  liatrio_core_routes
.ends liatrio_core
