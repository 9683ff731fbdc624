* dac_switch: differential PMOS steering pair of one slot (a low gate is on; nwell at cs)
.subckt dac_switch cs gp gn outp outn wt=1
* STEERING PAIR: one unit's switch, m = the slot's weight (equal current density in every slot);
* junction areas from the kit's pre-layout formula (w, ng)
XMP outp gp cs cs sg13_lv_pmos w=11.6u l=0.3u ng=2 m={wt} ; gm/ID 13.5 at ss 0 C (Vsg 550 mV); R1 margin 68 mV at ss 100 C (sizing/size_array.py); L above the |Vth| roll-off; drains 256 x 11.6 um = 1.9 pF/side
XMN outn gn cs cs sg13_lv_pmos w=11.6u l=0.3u ng=2 m={wt} ; matches XMP
.ends dac_switch
