wrdata layouts of a pulse into an RC
* The measurement tests run this deck in a scratch folder for their samples.
v1 a 0 pulse(0 1.8 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 1n 20n
wrdata rc_paired.txt v(a) v(b)
set wr_singlescale
wrdata rc_single.txt v(a) v(b)
.endc
.end
