* A behavioural stand-in for sar8_comp. In the first picoseconds after each
* falling edge of CLK it takes the sign of INP - INN plus its own noise less
* its offset, and holds it on OUTP (OUTN the other way) after a delay,
* until the next falling edge. Q1 and Q2 show the decision while CLK is
* low. TAIL, X1 and X2 only sit at VSS through 1 kOhm each.
.subckt sar8_comp VDD VSS INP INN CLK OUTP OUTN
.param offset = 0
.param noise = 0
.param delay = 0.3n
.param noise_period = 8n
.param noise_start = 0.25n

* Its noise, a new value every noise_period, the noise deck's clock period,
* between two falling edges
vnoise own_noise VSS dc 0 trrandom(2 {noise_period} {noise_start} {noise} 0)

* Sampling window, from CLK's falling edge to CLK delayed by 10 ps
rclk CLK clk_late 10k
cclk clk_late VSS 1f
bwindow window VSS v = (v(CLK, VSS) < 0.5 * v(VDD, VSS)) * (v(clk_late, VSS) > 0.5 * v(VDD, VSS))
bsign sign VSS v = 0.5 * v(VDD, VSS) * (1 + tanh((v(INP, INN) + v(own_noise, VSS) - offset) / 0.1u))
ssample sign held window VSS sample_switch
.model sample_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
chold held VSS 10f
rleak held VSS 1e9

* Output after the delay, to 50% in an RC
eout out_buffer VSS held VSS 1
rout out_buffer out_late 1k
cout out_late VSS {delay / 0.6931 / 1k}
eoutp OUTP VSS out_late VSS 1
boutn OUTN VSS v = v(VDD, VSS) - v(out_late, VSS)

* Inner nets that the benches probe
bq2 Q2 VSS v = v(held, VSS) * 0.5 * (1 - tanh((v(CLK, VSS) - 0.5 * v(VDD, VSS)) / 10m))
bq1 Q1 VSS v = (v(VDD, VSS) - v(held, VSS)) * 0.5 * (1 - tanh((v(CLK, VSS) - 0.5 * v(VDD, VSS)) / 10m))
rtail TAIL VSS 1k
rx1 X1 VSS 1k
rx2 X2 VSS 1k
.ends sar8_comp
