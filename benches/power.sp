power: whole converter at 200 MS/s, seeded pseudo-random codes, 200 ns window
* Figure total_mw: mean power delivered by the macro's supplies (avdd, dvdd and vref sources)
* over the 200 ns of random codes; the system's logic supply (soc) and the clock source are not
* the macro's. avdd_mw and dvdd_mw are its parts.
.include benches/harness.inc
.include benches/stim/power.inc

.control
save clk avdd_src dvdd_src vref_src vavdd#branch vdvdd#branch vref#branch
op
tran 50p $&tstop
let pavdd = -v(avdd_src)*i(vavdd)
let pdvdd = -v(dvdd_src)*i(vdvdd)
let pvref = -v(vref_src)*i(vref)
meas tran avdd_w avg pavdd from=$&wfrom to=$&wto
meas tran dvdd_w avg pdvdd from=$&wfrom to=$&wto
meas tran vref_w avg pvref from=$&wfrom to=$&wto
let avdd_mw = avdd_w*1e3
let dvdd_mw = dvdd_w*1e3
let total_mw = (avdd_w+dvdd_w+vref_w)*1e3
print avdd_mw dvdd_mw total_mw
.endc
.end
