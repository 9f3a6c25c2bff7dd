* pll.sp - surf-clock top: every analog block of the PLL, wired as in the architecture's diagram.
* Not a listed cell: the decks .include it after the leaf cells.
* Ports: ref             50 MHz reference (also clocks the logic)
*        clk_out        output clock (to the SoC; the bench loads it with 100 fF)
*        pd             power-down: the bias and both v2i shares cut, the ring's tail line clamped
*                       to vdd (every block stops; design review F8)
*        pfd_en         PFD enable (0 holds UP = DN = 0)
*        preset_en      closes the preset switches (vtap to vctrl and C1) and shorts the
*                       fixed share's filter resistor in v2i while closed (start-up)
*        b0..b3         band (0 fastest)
*        n0..n4         divide ratio N, 10 to 20
*        div_rst        holds the divider; its fall on a ref edge aligns the first fb
*        out_en bypass  output gate and reference bypass
*        out_of_window  phase-window flag (to the logic)
*        fb             divided clock (to the logic)
.subckt pll ref clk_out pd pfd_en preset_en b0 b1 b2 b3 n0 n1 n2 n3 n4 div_rst out_en bypass
+ out_of_window fb vdd vss
Xbias   vdd vss pd ib_fix vtap                        bias
Xpre    vtap vctrl vc1 preset_en vdd vss              preset
Xpfd    ref fb pfd_en up upb dn dnb vdd vss           pfd
Xpwin   up dn pfd_en out_of_window vdd vss            pwin
Xcp     up upb dn dnb vctrl itail vdd vss             cp
Xlf     vctrl vc1 vtune vss                           lf
Xv2i    vtune ib_fix itail preset_en pd vdd vss       v2i
Xring   itail b0 b1 b2 b3 rop ron vdd vss             ring
Xd2s    rop ron clk vdd vss                           d2s
Xdiv    clk n0 n1 n2 n3 n4 div_rst fb vdd vss         div
Xout    clk ref bypass out_en clk_out vdd vss         outbuf
* estimated wire loads between blocks (0.2 fF/um of Metal2/3 route; lengths from a floorplan
* sketch with the filter's MIMs beside the pump and the ring between v2i and d2s)
Cw_ref   ref vss 10f      $ 50 um: pad side to PFD and output mux
Cw_fb    fb vss 8f        $ 40 um: divider to PFD and logic edge
Cw_up    up vss 3f        $ 15 um: PFD to pump (each of the four)
Cw_upb   upb vss 3f
Cw_dn    dn vss 3f
Cw_dnb   dnb vss 3f
Cw_vctrl vctrl vss 10f    $ 50 um: pump, preset, filter
Cw_vc1   vc1 vss 6f       $ 30 um: R1 to C1's top and the preset
Cw_vtune vtune vss 6f     $ 30 um: filter to v2i's gate
Cw_itail itail vss 16f    $ 80 um: ring's tail diode to the pump's mirror
Cw_ibfix ib_fix vss 10f   $ 50 um: bias to v2i
Cw_vtap  vtap vss 6f      $ 30 um: bias to preset
Cw_rop   rop vss 2f       $ 10 um: ring to d2s
Cw_ron   ron vss 2f
Cw_clk   clk vss 8f       $ 40 um: d2s to divider and output stage
Cw_win   out_of_window vss 4f   $ 20 um: to the logic edge
.ends pll
