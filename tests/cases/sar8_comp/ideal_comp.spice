* An ideal comparator in place of sar8_comp for the comp bench's tests. It
* takes the sign of INP - INN less offset when CLK falls through VDD/2, and
* both outputs cross VDD/2 delay_high after that edge when INP is above, or
* delay_low when it is below. The tests replace the values of the first
* .param line, which also give capacitors that kick INP and INN 0.5 ns after
* CLK's edges, a leak from INP to VSS and a load from VDD to VSS.
.subckt sar8_comp VDD VSS INP INN CLK OUTP OUTN
.param offset = 0 delay_high = 1.2n delay_low = 1.2n kick_p = 0 kick_n = 0 leak = 1e15 load = 1e15

* Each digital stage takes 1 ps, and the outputs ramp over 20 ps
.param step = 1e-12 ramp = 20e-12 late = {4 * step + ramp / 2}

* The answer, 1 V to the mV
banswer answer VSS v = 1000 * (v(inp) - v(inn) - offset)
aanswer [answer] [answer_d] answer_bridge
.model answer_bridge adc_bridge in_low = 0 in_high = 0 rise_delay = {step} fall_delay = {step}

* Taken when CLK falls
aclock [clk] [clock_d] clock_bridge
.model clock_bridge adc_bridge in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = {step} fall_delay = {step}
ainvert clock_d clock_b clock_inverter
.model clock_inverter d_inverter rise_delay = {step} fall_delay = {step}
aflop answer_d clock_b null null high high_b flop
.model flop d_dff clk_delay = {step} set_delay = {step} reset_delay = {step} rise_delay = {step} fall_delay = {step}

* Each output's rise and fall after its own delay
aoutp high outp_d outp_delay
.model outp_delay d_buffer rise_delay = {delay_high - late} fall_delay = {delay_low - late}
aoutn high outn_d outn_delay
.model outn_delay d_inverter rise_delay = {delay_low - late} fall_delay = {delay_high - late}
aout [outp_d outn_d] [outp outn] out_bridge
.model out_bridge dac_bridge out_low = 0 out_high = {vdd} t_rise = {ramp} t_fall = {ramp}

* Kicks
akick clock_d kick_d kick_delay
.model kick_delay d_buffer rise_delay = 0.5n fall_delay = 0.5n
akicker [kick_d] [kicker] out_bridge
ckick_p kicker INP {kick_p}
ckick_n kicker INN {kick_n}

rleak INP VSS {leak}
rload VDD VSS {load}
.ends sar8_comp
