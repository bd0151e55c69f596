# kunpipe controller constraints

set period 1000.0
set half [expr {$period / 2}]

# Clocks
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# TRIM_LOAD clocks the trim code registers from the pins
# Drop the clock again if no register takes it, so that a TRIM_LOAD read in the CLK domain is
# timed as an input like the other host pins.
create_clock -name trim_load -period $period [get_ports trim_load]
set_input_transition 0.1 [get_ports trim_load]
set trim_load_clocked [expr {[llength [all_registers -clock trim_load]] > 0}]
if {!$trim_load_clocked} {
    delete_clock [get_clocks trim_load]
}

# Derates of 5% on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port groups
proc port_names {ports} {
    set names {}
    foreach port $ports {
        lappend names [get_full_name $port]
    }
    return $names
}

proc ports_except {ports excluded} {
    set skip [port_names $excluded]
    set kept {}
    foreach port $ports {
        if {[lsearch -exact $skip [get_full_name $port]] < 0} {
            lappend kept $port
        }
    }
    return $kept
}

set decisions [get_ports {flash[*] rsd_hi rsd_lo final_q}]
set trim_codes {}
if {$trim_load_clocked} {
    set trim_codes [get_ports {trim_offset[*] trim_ref[*]}]
}
set host_inputs [ports_except [all_inputs -no_clocks] [concat $decisions $trim_codes]]
set switch_enables [get_ports {c0* c1* ra_* rb_* amp_* run_*}]
set host_outputs [ports_except [all_outputs] $switch_enables]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Comparator decisions, read on either edge a phase after they are latched
# Each comparator latches in a window that opens with the early phase's fall and closes about
# 10 ns later, and decides in under 5 ns, so a decision moves between 1 and 20 ns after an edge.
set_input_delay -clock clk -max 20.0 $decisions
set_input_delay -clock clk -min 1.0 $decisions
set_input_delay -clock clk -clock_fall -max 20.0 -add_delay $decisions
set_input_delay -clock clk -clock_fall -min 1.0 -add_delay $decisions

# Host pins, driven on the falling edge and read on the rising one
set_input_delay -clock clk -clock_fall -max 100.0 $host_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $host_inputs

# Trim codes, set up before the TRIM_LOAD edge and held through it
if {$trim_load_clocked} {
    set_input_delay -clock trim_load -max 100.0 $trim_codes
    set_input_delay -clock trim_load -min 0.0 $trim_codes
}

# Switch enables, settled before the early phases fall
# An early phase falls 0.41 ns (fast) to 0.81 ns (slow) after its CLK edge (clock_overlap,
# early_delay_ns), and the plan counts 0.7 ns. Referring the budget to both edges holds every
# enable to it, whichever edge launches it.
set early_phase_fall 0.7
set_output_delay -clock clk -max [expr {$half - $early_phase_fall}] $switch_enables
set_output_delay -clock clk -min 0.0 $switch_enables
set_output_delay -clock clk -clock_fall -max [expr {$half - $early_phase_fall}] -add_delay $switch_enables
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $switch_enables

# Code, trim codes in use and input selects
set_output_delay -clock clk -max 200.0 $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# The trim codes cross into CLK without a synchroniser
# A TRIM_LOAD edge close to a launch edge can only upset a conversion that the trim procedure
# discards anyway, so only a bound on the delay is kept and the hold check is removed.
if {$trim_load_clocked} {
    set_max_delay -ignore_clock_latency -from [all_registers -clock trim_load] -to [all_registers -clock clk] 10.0
    set_false_path -hold -from [all_registers -clock trim_load] -to [all_registers -clock clk]
}
