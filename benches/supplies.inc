* supplies: what an integrator gives the macro (avdd and drvdd: the package alone; dvdd: the SoC's core grid)
.param lpk=1n rpk=0.5 cgrid=2n

* PACKAGE: one supply pair from the board (src, from node 0) to the macro's pins (vdd, vss), on
* supply and ground alike; rpk = 0 is taken by ngspice as 1e-12 ohm
.subckt supply_pair src vdd vss
Rps src vdd_pk {rpk}
Lps vdd_pk vdd {lpk}
Rpg 0 vss_pk {rpk}
Lpg vss_pk vss {lpk}
.ends supply_pair

* CORE GRID: the SoC's on-die decoupling beside the macro, across dvdd/dvss only; the datasheet
* states it as the integration requirement
.subckt grid_decap vdd vss
Rdc vdd vdd_dc 0.2
Cdc vdd_dc vss {cgrid}
.ends grid_decap
