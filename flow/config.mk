export DESIGN_NAME = rivel_ctrl
export DESIGN_NICKNAME = rivel_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/rivel_pkg.sv $(DESIGN_DIR)/../rtl/rivel_table.sv $(DESIGN_DIR)/../rtl/rivel_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/rivel_ctrl.sdc

# the sdc computes its periods, so abc gets the DCO clock's slow period here
export ABC_CLOCK_PERIOD_IN_PS = 2480

# the kit's half and full adders chain into a ripple carry through the edge counters (4.3 ns of logic at
# ss, 100 C); without them abc maps the adders' prefix logic itself
export ADDER_MAP_FILE :=

# the kit's non-inverting mux2 takes 0.68 ns from data to output at the slow corner, against about 0.25 ns
# for mux2i, and every DCO-domain counter bit has a load multiplexer in its one-period loop
export DONT_USE_CELLS = sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 \
  sky130_fd_sc_hd__mux2_8

# both corners repaired, not the platform's typical library alone. at 1.6 V the kit's slow library is
# slower at -40 C than at 100 C (5.2 against 4.3 ns on a rippling counter path), so the cold one is the slow corner
LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
