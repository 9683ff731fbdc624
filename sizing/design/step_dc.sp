step_dc: design-time check of the step bench's final level for code 255 (long hold, typical)
* The step bench takes code 255's DC level from the operating point: with rst_n low every unit
* steers to outn, so I_total = ip + in there, and code 255 (all but the spare to outp) is
* diff = I_total x (1 - 2/256). This deck holds code 255 for 2.5 us (7 loop time constants at
* tt: crossover 0.36 MHz, tau 0.44 us) after a 0 -> 255 step and prints both.
* Run: python3 sizing/sim.py sizing/design/step_dc.sp --corner tt_1p20V_27C --minutes 120  (~55 minutes
* on a core of its own; the 30-minute default of sim.py is too short)
.include sg13g2_stdcell.spice
.include benches/harness.inc
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp
Vd0 d0_src 0 PWL(0 0 17.5n 0 17.55n {dvdd})
Vd1 d1_src 0 PWL(0 0 17.5n 0 17.55n {dvdd})
Vd2 d2_src 0 PWL(0 0 17.5n 0 17.55n {dvdd})
Vd3 d3_src 0 PWL(0 0 17.5n 0 17.55n {dvdd})
Vd4 d4_src 0 PWL(0 0 17.5n 0 17.55n {dvdd})
Vd5 d5_src 0 PWL(0 0 17.5n 0 17.55n {dvdd})
Vd6 d6_src 0 PWL(0 0 17.5n 0 17.55n {dvdd})
Vd7 d7_src 0 PWL(0 0 17.5n 0 17.55n {dvdd})
Vrst rst_src 0 PWL(0 0 1.25n 0 1.3n {dvdd})
.control
save vmp#branch vmn#branch xdut.vbp
op
let itot_op = i(vmp) + i(vmn)
let dc255 = itot_op * (1 - 2/256)
let lsb = 2 * itot_op / 256
tran 50p 2520n
let diff = i(vmp) - i(vmn)
meas tran end255 avg diff from=2500n to=2520n
meas tran at100 avg diff from=115n to=120n
meas tran at1u avg diff from=1000n to=1005n
let err_end = (end255 - op1.dc255) / op1.lsb
let err_100n = (at100 - op1.dc255) / op1.lsb
let err_1u = (at1u - op1.dc255) / op1.lsb
print op1.dc255 end255 err_end err_100n err_1u
.endc
.end
