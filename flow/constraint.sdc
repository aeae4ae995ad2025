# Talbit decoder: the stage's clock phases, in ns
current_design talbit_decoder

# ck_trk is high while tracking (1.6 ns) and low while holding (3.4 ns), so the hold starts at 1.6 ns
set clk_period 5.0
set hold_start 1.6
create_clock -name ck_trk -period $clk_period -waveform [list 0 $hold_start] [get_ports ck_trk]
set_input_transition 0.04 [get_ports ck_trk]

# The selects are due at the units when ck_bot crosses mid-supply at the core, 1.19 to 1.21 ns after ck_trk falls
# at the decoder in the stage deck. A virtual clock on that edge captures them.
create_clock -name select_due -period $clk_period -waveform [list [expr {$hold_start + 1.19}] [expr {$hold_start + 1.19 + $clk_period / 2}]]

# thermometer from the comparators' set-reset outputs
# They are strobed 0.15 ns into the hold. A decision that is still regenerating when the strobe falls at 0.65 ns
# reaches the decoder's input by about 0.85 ns at ss_cold, and one that lands on the fall itself can take longer.
set thermometer [get_ports {thermometer[*]}]
set_input_delay -clock ck_trk -clock_fall -max 0.85 $thermometer
set_input_delay -clock ck_trk -clock_fall -min 0.15 $thermometer
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y $thermometer

# selects, with 50 ps of skew between them at the units
# Each select carries one unit's gates (9 fF), up to 35 fF of the drawn core's wiring and 20 fF between the blocks.
set selects [get_ports {sel_a[*] sel_b[*] sel_d[*]}]
set_output_delay -clock select_due 0.05 $selects
set_load 0.065 $selects

# code into the next stage's register on the next rising ck_trk, a kit flop with 0.30 ns setup and 0.10 ns hold
set code [get_ports {code[*]}]
set_output_delay -clock ck_trk -max 0.30 $code
set_output_delay -clock ck_trk -min -0.10 $code
set_load 0.01 $code

# reset from the stage's power-on logic, released 1 ns into a track phase, away from every clock edge
set_input_delay -clock ck_trk 1.0 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
