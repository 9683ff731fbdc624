power: whole converter at 200 MS/s, seeded pseudo-random codes, 200 ns window
* CONVERTER AND STIMULUS
.include benches/harness.inc
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp
.include benches/stim/power.inc

* TRANSIENT
.control
save clk avdd_src dvdd_src drvdd_src vref_src vavdd#branch vdvdd#branch vdrvdd#branch vref#branch
option method=gear
option klu
option reltol=2e-3
* charge tolerance under a logic node's charge, so that the step follows the logic's edges
* (docs/notes/supply-timestep-stop.md)
option chgtol=1e-15
tran 50p $&tstop 0 500p
* the macro's supplies only: soc and the clock source are the system's
let pavdd = -v(avdd_src)*i(vavdd)
let pdvdd = -v(dvdd_src)*i(vdvdd)
let pdrvdd = -v(drvdd_src)*i(vdrvdd)
let pvref = -v(vref_src)*i(vref)
meas tran avdd_w avg pavdd from=$&wfrom to=$&wto
meas tran dvdd_w avg pdvdd from=$&wfrom to=$&wto
meas tran drvdd_w avg pdrvdd from=$&wfrom to=$&wto
meas tran vref_w avg pvref from=$&wfrom to=$&wto
let avdd_mw = avdd_w*1e3
let dvdd_mw = dvdd_w*1e3
let drvdd_mw = drvdd_w*1e3
let total_mw = (avdd_w+dvdd_w+drvdd_w+vref_w)*1e3
print avdd_mw dvdd_mw drvdd_mw total_mw
.endc
.end
