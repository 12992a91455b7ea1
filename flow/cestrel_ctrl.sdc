# Units are the kit's Liberty units: ps and fF.
current_design cestrel_ctrl

# CLOCK
# CKDIV is the input clock over 8, so 4.0 GHz gives the shortest period.
create_clock -name ckdiv -period 2000 -waveform {0 1000} [get_ports ckdiv]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the CKDIV port and not from the mean arrival at the registers, because the
# detector and the code buffer take CKDIV straight from the divider, outside the logic's tree.

# DRIVERS
# LATE comes from the detector's 2-fin output inverter, CKDIV from the divider's 6-fin output buffer.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {rst_n clk_ok reg_addr* reg_wdata* reg_we}]
set_driving_cell -lib_cell INVx1_ASAP7_75t_R -pin Y [get_ports late]
set_driving_cell -lib_cell INVx2_ASAP7_75t_R -pin Y [get_ports ckdiv]

# LOADS
# Gate fins of the receiving block at 0.1 fF a fin (INVx1, 6 fins, reads 0.62 fF in the kit's Liberty),
# with 0.15 fF of local wire and about 0.5 fF of route to the block, to the nearest fF.
set_load 1 [get_ports {bank* fine_on fine_off}]   ;# code buffer flop input, 2 fins
set_load 1 [get_ports coarse_sel*]                 ;# code buffer select buffer, 4 fins
set_load 14 [get_ports {dac_gray[0]}]              ;# DAC tree, 136 fins
set_load 8 [get_ports {dac_gray[1]}]               ;# 72 fins
set_load 5 [get_ports {dac_gray[2]}]               ;# 40 fins
set_load 3 [get_ports {dac_gray[3]}]               ;# 24 fins
set_load 2 [get_ports fine_vfine]                  ;# vfine switch and its inverter, 16 fins
set_load 2 [get_ports {reg_rdata* lock cal_fail}]  ;# a buffer of the user's logic and its route

# ASYNCHRONOUS INPUTS
# rst_n and clk_ok reach only the asynchronous clears of the reset synchronisers, which release on
# their own CKDIV edges. Their only bound keeps every synchroniser cleared within a quarter cycle.
set_max_delay 500 -ignore_clock_latency -from [get_ports {rst_n clk_ok}]
set_false_path -hold -from [get_ports {rst_n clk_ok}]

# DETECTOR
# The detector's retiming flop launches LATE on the falling CKDIV edge. The pd bench finds LATE
# settled 100 ps after that edge at every corner, which bounds its clock-to-output.
set_input_delay -clock ckdiv -clock_fall -max 100 [get_ports late]
set_input_delay -clock ckdiv -clock_fall -min 0 [get_ports late]

# REGISTER PORT
# The user's logic runs on CKDIV and keeps half the cycle on each side.
set_input_delay -clock ckdiv -max 1000 [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay -clock ckdiv -min 0 [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay -clock ckdiv -max 1000 [get_ports {reg_rdata* lock cal_fail}]
set_output_delay -clock ckdiv -min 0 [get_ports {reg_rdata* lock cal_fail}]

# CODE BUFFER
# The bank lines and the fine line's rail states are retimed on the falling CKDIV edge. The budget is
# the setup of those flops, with no credit for the code buffer's own clock inverters.
set_output_delay -clock ckdiv -clock_fall -max 50 [get_ports {bank* fine_on fine_off}]
set_output_delay -clock ckdiv -clock_fall -min 0 [get_ports {bank* fine_on fine_off}]

# DAC AND TAP SELECT
# FVF and D[3:0] drive the DAC directly. They must settle within 1 ns of the rising edge, ahead of the
# falling edge on which the code buffer releases the rail, to keep the crossing's make-before-break
# order. The tap select follows the logic too and gets the same bound.
set_output_delay -clock ckdiv -max 1000 [get_ports {fine_vfine dac_gray* coarse_sel*}]
set_output_delay -clock ckdiv -min 0 [get_ports {fine_vfine dac_gray* coarse_sel*}]
