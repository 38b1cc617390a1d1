* ============================================================================
* cislane.spice      Cislane lane: leaf cells and wire loads
* ============================================================================

.subckt cislane inp inn holdp holdn clk test swap trim0 trim1 trim2 trim3 trim4 trim5 cmp vcca vdd vss
+ wire_buffer=0 wire_sampler=1

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xbuf  inp inn inp inn outp outn holdp holdn vbn vb2 vcca vss cislane_buffer
xsamp outp outn holdp holdn trk trkb vdd vss cislane_sampler
xclk  clk test trk trkb clkc vdd vss cislane_clkgen
xcomp holdp holdn clkc test swap cmp icomp vcca vdd vss cislane_comp
xdac  trim0 trim1 trim2 trim3 trim4 trim5 outp outn idac vdd vss cislane_trimdac
xbias vbn vb2 idac icomp vcca vss cislane_bias

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* Lengths are from the floor plan estimate at 0.1 fF/um on Metal3. The buffer's
* own loads go to zero once its extracted layout replaces the schematic.
cw_buffer_inp    inp    vss {wire_buffer * 12f}
cw_buffer_inn    inn    vss {wire_buffer * 12f}
cw_buffer_outp   outp   vss {wire_buffer * 8f}
cw_buffer_outn   outn   vss {wire_buffer * 8f}
cw_buffer_holdp  holdp  vss {wire_buffer * 6f}
cw_buffer_holdn  holdn  vss {wire_buffer * 6f}
cw_buffer_vbn    vbn    vss {wire_buffer * 20f}
cw_buffer_vb2    vb2    vss {wire_buffer * 20f}

cw_sampler_outp  outp   vss {wire_sampler * 5f}
cw_sampler_outn  outn   vss {wire_sampler * 5f}
cw_sampler_holdp holdp  vss {wire_sampler * 8f}
cw_sampler_holdn holdn  vss {wire_sampler * 8f}
cw_sampler_trk   trk    vss {wire_sampler * 10f}
cw_sampler_trkb  trkb   vss {wire_sampler * 10f}

cw_comp_clkc     clkc   vss 15f
cw_dac_idac      idac   vss 10f
cw_comp_icomp    icomp  vss 10f

.ends cislane
