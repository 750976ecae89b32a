current_design rivel_ctrl

# corner values
# the flow reads the slow ones; each corner's timing run sets ::rivel_corner to slow or fast first.
# gate_setup is the setup of a clock gate (dlclkp GATE) at 0.1 ns edges in the corner's library.
# run_start and run_lead were measured on the DCO schematic alone, driven as in the line bench's period
# probe (ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 C): run rises 0.36 to 0.40 ns (ff 0.17) after the
# reference edge and 0.65 to 0.68 ns (ff 0.31) ahead of the first DCO edge of a run
if {![info exists ::rivel_corner]} {
  set ::rivel_corner slow
}
set values [dict get {
  slow {dco_period 2.48 gate_setup 0.40 run_start 0.35 run_lead {0.6 0.7}}
  fast {dco_period 0.80 gate_setup 0.10 run_start 0.15 run_lead {0.3 0.35}}
} $::rivel_corner]
dict with values {}

# clocks
# clk_dco runs at 16 of the corner's least fine steps: 155 ps at the slow corner, 50 ps at the fast one
set ref_period 100
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_dco -period $dco_period [get_ports clk_dco]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_16 -pin Y [get_ports clk_dco]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_4 -pin Y [get_ports clk_ref]
set chip_inputs {rst_n en duty[*] phase[*] cal_set cal_in[*] ss_en ss_depth[*] ss_rate[*] ss_profile[*] ss_start[*]}
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports [concat run $chip_inputs]]
set_load 0.02 [all_outputs]

# chip side, a fifth of the reference period each way
set_input_delay [expr {0.2 * $ref_period}] -clock clk_ref [get_ports $chip_inputs]
set_output_delay [expr {0.2 * $ref_period}] -clock clk_ref [get_ports {cal_done cal_word[*]}]

# codes and controls into rivel_core, taken on the rising reference edge
set_output_delay -max 0.5 -clock clk_ref [get_ports {tcode[*] free pulse_en hold}]
set_output_delay -min 0 -clock clk_ref [get_ports {tcode[*] free pulse_en hold}]

# arm and arm_set into the clock gates of the line and of the set, each a dlclkp_1 on clk_dco whose latch
# closes on the rising DCO edge
set_output_delay -max $gate_setup -clock clk_dco [get_ports {arm arm_set}]
set_output_delay -min 0 -clock clk_dco [get_ports {arm arm_set}]

# stop_set selects the stop in the dco. it is loaded on the first DCO edge of a run, when both sources are
# idle, and must have settled by the next edge, the earliest at which either gate passes an event
set_output_delay -max 0 -clock clk_dco [get_ports stop_set]
set_output_delay -min 0 -clock clk_dco [get_ports stop_set]

# run from the DCO
# its release of the coarse counter and arm is timed as recovery and removal before the first DCO edge.
# the overrun sampler takes it on the rising reference edge, whose restart raises it again at once; only
# that race is timed against clk_ref
set_input_delay -max [expr {$dco_period - [lindex $run_lead 0]}] -clock clk_dco [get_ports run]
set_input_delay -min [expr {$dco_period - [lindex $run_lead 1]}] -clock clk_dco [get_ports run]
set_input_delay -min $run_start -clock clk_ref -add_delay [get_ports run]

# crossings
# quasi-static: the coarse code and free settle on the falling reference edge, half a period before the
# ring starts, and the edge counters are cleared before the ring starts and read on the falling edge after
# it stops, at least 45 ns after its last edge, so each direction keeps a bound and loses only its hold check
set_max_delay 50 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_dco]
set_max_delay 45 -ignore_clock_latency -from [get_clocks clk_dco] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_dco]
set_false_path -hold -from [get_clocks clk_dco] -to [get_clocks clk_ref]
