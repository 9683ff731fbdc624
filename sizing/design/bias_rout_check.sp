* rout check: the bench's small-signal figure against two dc points (140 / 160 mV, tight tolerances)
* and against a known answer (23.5 uA source in parallel with 3 Mohm: rout_known must print 3)
.include spice/dac_unit.sp
.include spice/dac_switch.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp

* ---- supplies through the package
vsa sa 0 {vdd}
rpa sa sa1 0.5
lpa sa1 avdd 1n
vsas sas 0 0
rpas sas sas1 0.5
lpas sas1 avss 1n
rda avdd da1 0.2
cda da1 avss 2n
vsd sd 0 {dvdd}
rpd sd sd1 0.5
lpd sd1 dvdd 1n
vsds sds 0 0
rpds sds sds1 0.5
lpds sds1 dvss 1n
rdd dvdd dd1 0.2
cdd dd1 dvss 2n

* ---- reference
vrs vrs 0 0.5
rrs vrs vref 1k

* ---- bias chain, one unit, its switch on
xbias avdd avss vref vbp vbp vbc dac_bias
xu avdd vbp vbc cs dac_unit
xsw cs dvss dvdd outp outn dac_switch wt=1
vout outp 0 dc 0.15 ac 1
rln outn avss 25

* reltol 1e-7, not 1e-8: at 1e-8 the operating point of the resized chain does not converge (docs/notes/bias-rout-check-tolerance.md)
.option reltol=1e-7 abstol=1e-15 vntol=1e-11
* known answer: a current source with 3 Mohm in parallel, read the same way
ik 0 ko 23.5u
rk ko 0 3meg
vk ko 0 dc 0.15 ac 1
.control
save vout#branch vk#branch
dc vout 0.14 0.16 0.02
let ddc = i(vout)
let rdc_mohm = 0.02 / (ddc[0] - ddc[1]) / 1e6
print rdc_mohm
ac lin 1 1 1
let rac_mohm = -1 / real(i(vout)) / 1e6
let rout_known = -1 / real(i(vk)) / 1e6
print rac_mohm rout_known
.endc
.end
