* dac10_switch: differential PMOS steering pair of one 10-bit slot (a low gate is on; nwell at cs)
.subckt dac10_switch cs gp gn outp outn wt=1
* STEERING PAIR: one unit's switch, m = the slot's weight (equal current density in every slot);
* junction areas from the kit's pre-layout formula (w, ng)
XMP outp gp cs cs sg13_lv_pmos w=2.9u l=0.3u ng=2 m={wt} ; a quarter of dac_switch per unit (equal current density); Vsg 545 mV at ss 0 C, 502 mV at ss bcs 100 C from the table at its 1.45 um fingers (sizing/size_array10.py); drains 1024 x 2.9 um = 1.9 pF/side
XMN outn gn cs cs sg13_lv_pmos w=2.9u l=0.3u ng=2 m={wt} ; matches XMP
.ends dac10_switch
