# Four trapezoidal power-clocks at 10 MHz, a quarter period apart (as wcl_block): a gate on
# pc[k] evaluates on its rising edge and is read by the gates on pc[k+1] 25 ns later.
set period 100.0
for {set k 0} {$k < 4} {incr k} {
  set t [expr {$k * $period / 4.0}]
  create_clock -name pc$k -period $period -waveform [list $t [expr {$t + $period / 2.0}]] [get_ports "pc\[$k\]"]
}
set_clock_transition 6.25 [all_clocks]
# Operands come from a stage on pc[3]; the result goes to a next block's stage on pc[0].
set_input_delay 2.0 -clock pc3 [get_ports {a[*] a_b[*] b[*] b_b[*]}]
set_output_delay 15.0 -clock pc0 [get_ports {c[*] c_b[*]}]
set_load 0.005 [all_outputs]
