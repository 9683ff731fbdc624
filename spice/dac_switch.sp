* dac_switch: the differential PMOS steering pair of one slot; the slot's current enters at cs
* and leaves through outp (gp low) or outn (gn low). A low gate is on.
* Ports: cs (common source, from the slot's cs line; also the nwell of both devices: no body
*        effect), gp, gn (gates, from dac_latch), outp, outn (outputs). Parameter wt = 1, 2, 4, 8,
*        16: the slot's weight in units; each device is one unit's switch with m={wt}, so every
*        slot runs at the same current density.
* Sizes from sizing/size_array.py on build/tables/ss_1p08V_0C (headroom corner, rule R1): gm/ID 13.5
* for one unit (Vsg 0.55 V), the widest that keeps 256 units' worth of drains under 2 pF per output;
* L = 0.3 um, where Vsg at that width is about lowest, clear of the steep |Vth| roll-off below
* 0.25 um; docs/design/array.md.
* as/ad/ps/pd are left out: the kit's subckt computes the junction areas from w and ng (its
* pre-layout formula); two fingers share one drain.
.subckt dac_switch cs gp gn outp outn wt=1
XMP outp gp cs cs sg13_lv_pmos w=11.6u l=0.3u ng=2 m={wt} ; one unit at gm/ID 13.5, ss 0 C (Vsg 550 mV, R1 margin 70 mV); drains 256 x 11.6 um = 1.9 pF/side; m = weight
XMN outn gn cs cs sg13_lv_pmos w=11.6u l=0.3u ng=2 m={wt} ; one unit at gm/ID 13.5, ss 0 C (Vsg 550 mV, R1 margin 70 mV); drains 256 x 11.6 um = 1.9 pF/side; m = weight
.ends dac_switch
