# Four trapezoidal power-clocks at 10 MHz, a quarter period apart: stage k evaluates on the
# rising edge of pc[k % 4] and is read by stage k+1 one phase (25 ns) later.
set period 100.0
for {set k 0} {$k < 4} {incr k} {
  set t [expr {$k * $period / 4.0}]
  create_clock -name pc$k -period $period -waveform [list $t [expr {$t + $period / 2.0}]] [get_ports "pc\[$k\]"]
}
# The power-clocks are ideal at the pins: a trapezoid from the clock generator, never a tree.
set_clock_transition 6.25 [all_clocks]
# Block inputs are the previous phase's dual-rail outputs (from pc3), outputs go to a pc0 stage.
set dr_in  [get_ports {a a_b b b_b}]
set_input_delay 2.0 -clock pc3 $dr_in
set_output_delay 15.0 -clock pc0 [get_ports {out out_b}]
# Conventional side: plain combinational paths, timed against pc0.
set_input_delay 5.0 -clock pc0 [get_ports {x dis_n*}]
set_output_delay 5.0 -clock pc0 [get_ports {y y_n one zero}]
set_load 0.005 [all_outputs]
# The ADCL NAND2's sinusoidal power-clock at 10 MHz: its cycle starts at vdd/2 falling (the
# clock's fall at 0), rises through vdd/2 at 50 ns; c and d switch at the cycle's start, as CMOS
# pulses, and nand_y is read a cycle later.
create_clock -name pcs -period $period -waveform [list [expr {$period / 2.0}] $period] [get_ports pc_sine]
set_input_delay 0.0 -clock pcs -clock_fall [get_ports {c d}]
set_output_delay 5.0 -clock pcs -clock_fall [get_ports nand_y]
