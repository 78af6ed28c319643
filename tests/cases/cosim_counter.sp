labrum-therm conversion control in d_cosim: one fast conversion

* Replace @VVP@ by the name of the counter copied into the folder where ngspice runs
.options noinit
.param vdd = 1.8
.param tosc = 500n
.param trip = 256
.param hyst = 4

* 1 MHz reference, rising edges at k us
vclk clk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
* oscillator, phase chosen so that its edges do not meet clk_ref edges
vosc osc 0 pulse(0 {vdd} 137n 1n 1n {tosc/2 - 1n} {tosc})
* reset low until 3.2 us, start high from 6.2 us to 8.2 us, fast mode
vrst rst_n 0 pwl(0 0 3.2u 0 3.21u {vdd})
vstart start 0 pwl(0 0 6.2u 0 6.21u {vdd} 8.2u {vdd} 8.21u 0)
vfine fine 0 0
vwatch watch 0 0

* trip and hyst, one source a bit
vtrip9 trip9 0 {vdd * (floor(trip / 512) - 2 * floor(trip / 1024))}
vtrip8 trip8 0 {vdd * (floor(trip / 256) - 2 * floor(trip / 512))}
vtrip7 trip7 0 {vdd * (floor(trip / 128) - 2 * floor(trip / 256))}
vtrip6 trip6 0 {vdd * (floor(trip / 64) - 2 * floor(trip / 128))}
vtrip5 trip5 0 {vdd * (floor(trip / 32) - 2 * floor(trip / 64))}
vtrip4 trip4 0 {vdd * (floor(trip / 16) - 2 * floor(trip / 32))}
vtrip3 trip3 0 {vdd * (floor(trip / 8) - 2 * floor(trip / 16))}
vtrip2 trip2 0 {vdd * (floor(trip / 4) - 2 * floor(trip / 8))}
vtrip1 trip1 0 {vdd * (floor(trip / 2) - 2 * floor(trip / 4))}
vtrip0 trip0 0 {vdd * (floor(trip / 1) - 2 * floor(trip / 2))}
vhyst5 hyst5 0 {vdd * (floor(hyst / 32) - 2 * floor(hyst / 64))}
vhyst4 hyst4 0 {vdd * (floor(hyst / 16) - 2 * floor(hyst / 32))}
vhyst3 hyst3 0 {vdd * (floor(hyst / 8) - 2 * floor(hyst / 16))}
vhyst2 hyst2 0 {vdd * (floor(hyst / 4) - 2 * floor(hyst / 8))}
vhyst1 hyst1 0 {vdd * (floor(hyst / 2) - 2 * floor(hyst / 4))}
vhyst0 hyst0 0 {vdd * (floor(hyst / 1) - 2 * floor(hyst / 2))}

* din = {trip, hyst, watch, fine, start, osc, rst_n, clk_ref}, first node is the MSB
abin [trip9 trip8 trip7 trip6 trip5 trip4 trip3 trip2 trip1 trip0
+ hyst5 hyst4 hyst3 hyst2 hyst1 hyst0 watch fine start osc rst_n clk]
+ [d_trip9 d_trip8 d_trip7 d_trip6 d_trip5 d_trip4 d_trip3 d_trip2 d_trip1 d_trip0
+ d_hyst5 d_hyst4 d_hyst3 d_hyst2 d_hyst1 d_hyst0 d_watch d_fine d_start d_osc d_rst_n d_clk] a2d
.model a2d adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1p fall_delay = 1p)

adut [d_trip9 d_trip8 d_trip7 d_trip6 d_trip5 d_trip4 d_trip3 d_trip2 d_trip1 d_trip0
+ d_hyst5 d_hyst4 d_hyst3 d_hyst2 d_hyst1 d_hyst0 d_watch d_fine d_start d_osc d_rst_n d_clk]
+ [d_hot d_error d_busy d_done d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ dut_model
.model dut_model d_cosim simulation = "ivlng" sim_args = ["@VVP@"]

* dout = {hot, error, busy, done, count[12:0]}, first node is the MSB
about [d_hot d_error d_busy d_done d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [hot error busy done c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] d2a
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
let flag = v(hot)[last] gt 0.5
echo "count = $&nbits"
echo "done_seen = $&done_seen"
echo "error = $&err"
echo "hot = $&flag"
.endc

.end
