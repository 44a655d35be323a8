# UPCLAT routed block timing in OpenSTA

# Settings, each of which an environment variable can override
proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

set verilog [setting UPCLAT_STA_VERILOG block/upclat_block.v]
set loop_verilog [setting UPCLAT_STA_LOOP_VERILOG block/divider_loop.v]
set lib_folder [setting UPCLAT_STA_LIB lib]
set corners {typ_1p20V_25C slow_1p08V_125C}
set period_ps [setting UPCLAT_STA_PERIOD_PS 333.33]
set input_transition_ps [setting UPCLAT_STA_INPUT_TRANSITION_PS 50]
set output_load_ff [setting UPCLAT_STA_OUTPUT_LOAD_FF 8]

proc fail {message} {
  puts stderr "sta: FAILED: $message"
  exit 1
}

# Read both corners' Liberty and the block's netlist
define_corners {*}$corners
foreach corner $corners {
  set path $lib_folder/$corner/upclat.lib
  if {![file exists $path]} {
    fail "no Liberty $path"
  }
  read_liberty -corner $corner $path
}
foreach path [list $verilog $loop_verilog] {
  if {![file exists $path]} {
    fail "no netlist $path"
  }
}

# Clock a design at the input rate; wires carry no parasitics, only pin loads
proc constrain {period_ps input_transition_ps output_load_ff} {
  create_clock -name clk -period $period_ps [get_ports CLK]
  set_input_transition $input_transition_ps [all_inputs]
  set_load $output_load_ff [all_outputs]
}

read_verilog $verilog
link_design upclat_block
constrain $period_ps $input_transition_ps $output_load_ff
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports {CLK CLKN}]]
set_case_analysis 1 [get_ports EN]
set_case_analysis 0 [get_ports ENN]

# Print one line per figure, at each corner
foreach corner $corners {
  sta::redirect_string_begin
  report_dcalc -from quadrature_latch/D -to quadrature_latch/Q -corner $corner -max -digits 2
  set text [sta::redirect_string_end]
  foreach {edge name} {^ rise v fall} {
    set start [string first "D $edge -> Q" $text]
    set end [string first "......" $text $start]
    set part [string range $text $start $end]
    if {$start < 0 || $end < 0 ||
        ![regexp {input_net_transition = ([0-9.]+)} $part -> transition] ||
        ![regexp {total_output_net_capacitance = ([0-9.]+)} $part -> load] ||
        ![regexp {\nDelay = ([0-9.]+)} $part -> delay]} {
      fail "report_dcalc gave no $name delay from the latch's D to Q at $corner"
    }
    puts "sta: $corner: latch D to Q $name [format %.1f $delay] ps, D transition [format %.1f $transition] ps, load [format %.2f $load] fF"
  }
  set path [lindex [find_timing_paths -to [get_pins retimer/D] -corner $corner -path_delay max] 0]
  if {$path eq ""} {
    fail "no timed path ends at the retimer's D"
  }
  puts "sta: $corner: retimer D setup slack [format %.1f [get_property $path slack]] ps at a period of $period_ps ps"
  report_checks -to [get_pins retimer/D] -corner $corner -path_delay max -format full -digits 1 -fields {slew cap}
}

# The divider loop: the flip-flop's QN back to its own D
read_verilog $loop_verilog
link_design divider_loop
constrain $period_ps $input_transition_ps $output_load_ff
foreach corner $corners {
  set path [lindex [find_timing_paths -to [get_pins divider/D] -corner $corner -path_delay max] 0]
  if {$path eq ""} {
    fail "no timed path ends at the divider loop's D"
  }
  puts "sta: $corner: divider loop setup slack [format %.1f [get_property $path slack]] ps at a period of $period_ps ps"
  report_checks -to [get_pins divider/D] -corner $corner -path_delay max -format full -digits 1 -fields {slew cap}
}
