* delay table: kit cells and the unit drive stage against load capacitance (template of sizing/delay.py)
* sizing/delay.py fills in the DUT and measurement markers below and runs this deck through sizing/sim.py at each corner.
* Every DUT input is driven by a kit sg13g2_inv_4 from a source with 50 ps edges, so each cell
* sees a real edge whose slope depends on its own input capacitance. The load is the kit's
* cparasitic. Times are from the DUT input 50% crossing to its output 50% crossing; slews 20-80%.
.include sg13g2_stdcell.spice
.param sup={dvdd}
vdd vdd 0 {sup}
vss vss 0 0
vin in 0 pulse(0 {sup} 200p 50p 50p 3.95n 8n)
* the unit drive stage: one sg13_lv NMOS and one PMOS, each 1 um wide at L = 0.13 um
.subckt unit_stage y a vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
@DUTS@
.option method=gear reltol=1e-4
.tran 1p 8.2n
@MEAS@
.end
