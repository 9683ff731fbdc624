* decap_nqs: impedance of one MOS decoupling bank, the kit's quasi-static PSP against its non-quasi-static one
* Run: python3 sizing/sim.py sizing/design/decap_nqs.sp --corner tt_1p20V_27C   (and ss_1p08V_100C)
* Each bank is about 375 pF of sg13_lv_pmos (drain, source and nwell on the supply side, gate on
* ground, as in spice/dac_decap.sp) with a 1 V ac source in series, no resistor: Re(Z) is the bank's
* own series resistance, which rfmode = 0 leaves out and rfmode = 1 carries (the channel with five
* non-quasi-static collocation points, swnqs = 5, and the gate, bulk and well resistances of the kit's rf cards).
* BANKS: L = 10 um (the first cut's unit), 2 um, 1 um and 0.5 um, W = 10 um a finger; then avdd's bank as
* spice/dac_decap.sp builds it (300 tiles of 10 fingers of 10 x 1 um)
Vq10 q10 0 dc {vdd} ac 0
XMq10 q10 0 q10 q10 sg13_lv_pmos w=10u l=10u ng=1 m=307 rfmode=0
Vn10 n10 0 dc {vdd} ac 0
XMn10 n10 0 n10 n10 sg13_lv_pmos w=10u l=10u ng=1 m=307 rfmode=1
Vq2 q2 0 dc {vdd} ac 0
XMq2 q2 0 q2 q2 sg13_lv_pmos w=10u l=2u ng=1 m=1535 rfmode=0
Vn2 n2 0 dc {vdd} ac 0
XMn2 n2 0 n2 n2 sg13_lv_pmos w=10u l=2u ng=1 m=1535 rfmode=1
Vq1 q1 0 dc {vdd} ac 0
XMq1 q1 0 q1 q1 sg13_lv_pmos w=10u l=1u ng=1 m=3070 rfmode=0
Vn1 n1 0 dc {vdd} ac 0
XMn1 n1 0 n1 n1 sg13_lv_pmos w=10u l=1u ng=1 m=3070 rfmode=1
Vnh nh 0 dc {vdd} ac 0
XMnh nh 0 nh nh sg13_lv_pmos w=10u l=0.5u ng=1 m=6140 rfmode=1
Vqa qa 0 dc {vdd} ac 0
XMqa qa 0 qa qa sg13_lv_pmos w=100u l=1u ng=10 m=300 rfmode=0
Vna na 0 dc {vdd} ac 0
XMna na 0 na na sg13_lv_pmos w=100u l=1u ng=10 m=300 rfmode=1
.control
op
foreach b q10 n10 q2 n2 q1 n1 nh qa na
  alter V$b ac = 1
  ac dec 20 1meg 3.2g
  let z = -1 / i(V$b)
  let rz = real(z)
  let cz = -1 / (imag(z) * 2 * pi * frequency)
  meas ac r_1m find rz at=1e6
  meas ac r_10m find rz at=1e7
  meas ac r_100m find rz at=1e8
  meas ac r_1g find rz at=1e9
  meas ac r_3g find rz at=3e9
  meas ac c_1m find cz at=1e6
  meas ac c_100m find cz at=1e8
  let c1 = c_1m * 1e12
  let c100 = c_100m * 1e12
  echo "bank_$b: Re(Z) 1 MHz $&r_1m  10 MHz $&r_10m  100 MHz $&r_100m  1 GHz $&r_1g  3 GHz $&r_3g ohm; C 1 MHz $&c1 pF, 100 MHz $&c100 pF"
  echo "{$b}_r100m_ohm = $&r_100m"
  echo "{$b}_r1g_ohm = $&r_1g"
  echo "{$b}_c_pf = $&c1"
  alter V$b ac = 0
  destroy all
end
.endc
.end
