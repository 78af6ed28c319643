labrum-therm conversion control in d_cosim: one fast conversion

* Replace @VVP@ by the absolute path of build/rtl/therm_ctrl_cosim.vvp
.options noinit
.param vdd = 1.8
.param tosc = 500n

* 1 MHz reference, rising edges at k us
vclk clk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
* oscillator, phase chosen so that its edges do not meet clk_ref edges
vosc osc 0 pulse(0 {vdd} 137n 1n 1n {tosc/2 - 1n} {tosc})
* reset low until 3.2 us, start high from 6.2 us to 8.2 us, fast mode
vrst rst_n 0 pwl(0 0 3.2u 0 3.21u {vdd})
vstart start 0 pwl(0 0 6.2u 0 6.21u {vdd} 8.2u {vdd} 8.21u 0)
vfine fine 0 0

* din = {fine, start, osc, rst_n, clk_ref}, first node is the MSB
abin [fine start osc rst_n clk] [d_fine d_start d_osc d_rst_n d_clk] a2d
.model a2d adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1p fall_delay = 1p)

adut [d_fine d_start d_osc d_rst_n d_clk]
+ [d_error d_busy d_done d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ dut_model
.model dut_model d_cosim simulation = "ivlng" sim_args = ["@VVP@"]

* dout = {error, busy, done, count[12:0]}, first node is the MSB
about [d_error d_busy d_done d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [error busy done c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] d2a
.model d2a dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 1n t_fall = 1n)

.control
set num_threads = 1
tran 20n 160u
let last = length(time) - 1
let bits = vector(13)
let bits[0] = v(c0)[last]
let bits[1] = v(c1)[last]
let bits[2] = v(c2)[last]
let bits[3] = v(c3)[last]
let bits[4] = v(c4)[last]
let bits[5] = v(c5)[last]
let bits[6] = v(c6)[last]
let bits[7] = v(c7)[last]
let bits[8] = v(c8)[last]
let bits[9] = v(c9)[last]
let bits[10] = v(c10)[last]
let bits[11] = v(c11)[last]
let bits[12] = v(c12)[last]
let weights = 2 ^ vector(13)
let nbits = 13 * mean((bits gt 0.5) * weights)
let done_seen = vecmax(v(done)) gt 0.5
let err = v(error)[last] gt 0.5
echo "count = $&nbits"
echo "done_seen = $&done_seen"
echo "error = $&err"
.endc

.end
