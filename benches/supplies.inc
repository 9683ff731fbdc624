* supplies: one supply pair from the board (src, from node 0) to the macro's pins (vdd, vss)
.subckt supply_pair src vdd vss
* PACKAGE: supply and ground alike
Rps src vdd_pk 0.5
Lps vdd_pk vdd 1n
Rpg 0 vss_pk 0.5
Lpg vss_pk vss 1n
* PIN DECOUPLING, across the pair: the SoC grid's on-die decoupling beside the macro, which the
* datasheet states as the integration requirement
Rdc vdd vdd_dc 0.2
Cdc vdd_dc vss 2n
.ends supply_pair
