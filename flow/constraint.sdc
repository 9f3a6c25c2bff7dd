# constraint.sdc - timing of surf-clock's logic (rtl/surfclock_logic.sv) for the OpenROAD flow
# (flow/config.mk) and for the routed figures that flow/flow.sh prints. Names are ports and leaf
# cells of the flat netlist. Clock domains as in the register map ("Clock domains").
current_design surfclock_logic

# ---- clocks ---------------------------------------------------------------------------------------
# the reference, 50 MHz: registers, APB, sequencer, band search, lock detector
create_clock -name ref_clk -period 20 [get_ports ref_clk]
# fb, the divided clock: the Gray counter, the reference watchdog and their synchronisers (38
# flops), held to 4 ns (250 MHz, the fb limit that the logic's counters are designed for). The
# fastest fb is the band search's: band 0 at the preset at ff_cold, about 1787 MHz (osc bench,
# ff_cold, schematic, 2026-12-22, at the tap's 0.807 V) over N = 10, 178.7 MHz (5.6 ns). In
# closed loop fb is N fref / N = 50 MHz with the loop's ripple (loop bench run (b)); the loop
# closes from the search's band at the preset, at most 73/64 of fref (57 MHz) after a search, and
# near 178.7 MHz only with band 0 set by hand at N = 10, falling from there: inside 4 ns.
create_clock -name fb -period 4 [get_ports fb]
# jitter of the two clocks and margin for the tree beyond the derate
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- the ports' electrical side ------------------------------------------------------------------
# every input (the clocks too) driven by the kit's 4x buffer; every output loaded by 10 fF (an
# analog block's input or the SoC's bus with 100 um of wire)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---- APB on ref_clk: the SoC integrator's budget --------------------------------------------------
# 30 % of the reference period outside the IP on each side: the bridge's paddr, pwdata and
# controls reach the pins up to 6 ns after the ref_clk edge at the ref_clk pin and may change
# right at it (min 0: the IP keeps its own hold margin); prdata, pready and pslverr are due at
# the pins 6 ns before the next edge (the SoC's read mux and setup) and never change before the
# edge (min 0). The read is combinational from paddr, so 8 ns of the 20 are the IP's from pin
# to pin, and 14 ns from the clock pin to an output
set apb_in  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_out [get_ports {prdata[*] pready pslverr}]
set_input_delay  -clock ref_clk -max 6 $apb_in
set_input_delay  -clock ref_clk -min 0 $apb_in
set_output_delay -clock ref_clk -max 6 $apb_out
set_output_delay -clock ref_clk -min 0 $apb_out

# ---- analog controls and status pins: levels, bounded from the clock pin --------------------------
# pd, pfd_en, preset_en, div_rst, out_en, bypass, band and ndiv drive the analog blocks, and lock,
# lol, cal_done and cal_fail are status levels, which the SoC synchronises. None is sampled on a
# clock edge: each settles within 4 ns (one fb period) of the ref_clk or fb edge at the pins that
# set it (the watchdog's trip, an fb flop, overrides pfd_en, preset_en, out_en, lock and lol)
set levels [get_ports {pd pfd_en preset_en div_rst out_en bypass band[*] ndiv[*] lock lol cal_done cal_fail}]
set_max_delay 4 -to $levels

# ---- asynchronous inputs -------------------------------------------------------------------------
# rst_n asserts at once and is released through each domain's reset synchroniser; out_of_window,
# pwin's level, enters through a two-flop synchroniser. No clock relates them to the IP's clocks:
# each only needs to reach its first flops within one fb period (no hold relation)
set async_in [get_ports {rst_n out_of_window}]
set_max_delay 4 -from $async_in

# ---- crossings between ref_clk and fb ------------------------------------------------------------
# every crossing is a two-flop synchroniser. The two clocks are asynchronous, but they are not
# declared as asynchronous clock groups: OpenSTA drops a max delay on paths between clock groups
# (the Gray bound below then vanished), so each crossing carries its own exception instead.
# fb -> ref_clk: the Gray count's eight bits (each must reach its first reference flop within
# one fb period of the others, so that a sample is off by at most one count), the watchdog's
# request, starved and trip; ref_clk -> fb: armed, locked, the echo and the trip's acknowledgment;
# out_of_window (pwin) into both (the port's own bound above).
# Data delay alone (no clock latency), at most one fb period; no hold relation across.
set fb_to_ref [get_pins {u_sy_gray.meta*/D u_sy_echo_ref.meta*/D u_sy_starved.meta*/D u_sy_trip.meta*/D}]
set ref_to_fb [get_pins {u_sy_echo_fb.meta*/D u_sy_armed_fb.meta*/D u_sy_lock_fb.meta*/D u_sy_ack_fb.meta*/D}]
set_max_delay 4 -ignore_clock_latency -from [get_clocks fb] -to $fb_to_ref
set_false_path -hold -from [get_clocks fb] -to $fb_to_ref
set_max_delay 4 -ignore_clock_latency -from [get_clocks ref_clk] -to $ref_to_fb
set_false_path -hold -from [get_clocks ref_clk] -to $ref_to_fb

# ---- on-chip variation ---------------------------------------------------------------------------
# 5 % on cell and wire delays: early paths 5 % faster, late ones 5 % slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05
