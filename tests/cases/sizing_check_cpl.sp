* Frill sizing check: frill_xor3_cpl_1 behind frill_inv_1 drivers, netlist and measures written apart from sizing/
* params.sp gives the model section, temperature, supply, widths and load
.include params.sp

.subckt check_inv in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.78u l=0.13u ng=2
xp out in vdd vdd sg13_lv_pmos w=1.08u l=0.13u ng=3
.ends

.subckt check_cpl a ab b bb c cb x xb vdd vss
* p = b ^ c
xt1 p b cb vss sg13_lv_nmos w={wpass} l=0.13u
xt2 p bb c vss sg13_lv_nmos w={wpass} l=0.13u
xt3 pb b c vss sg13_lv_nmos w={wpass} l=0.13u
xt4 pb bb cb vss sg13_lv_nmos w={wpass} l=0.13u
* q = a ^ p
xt5 q a pb vss sg13_lv_nmos w={wpass} l=0.13u
xt6 q ab p vss sg13_lv_nmos w={wpass} l=0.13u
xt7 qb a p vss sg13_lv_nmos w={wpass} l=0.13u
xt8 qb ab pb vss sg13_lv_nmos w={wpass} l=0.13u
* output inverters
xnx x qb vss vss sg13_lv_nmos w={wn} l=0.13u
xpx x qb vdd vdd sg13_lv_pmos w={wp} l=0.13u
xnxb xb q vss vss sg13_lv_nmos w={wn} l=0.13u
xpxb xb q vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

vdd vdd 0 {supply}

* C rises at 5 ns and falls at 10 ns, A and B stay low; each driver inverts its ramp
vina ina 0 {supply}
vinab inab 0 0
vinb inb 0 {supply}
vinbb inbb 0 0
vinc inc 0 pwl(0 {supply} 5n {supply} 5.05n 0 10n 0 10.05n {supply})
vincb incb 0 pwl(0 0 5n 0 5.05n {supply} 10n {supply} 10.05n 0)

xda ina a vdd 0 check_inv
xdab inab ab vdd 0 check_inv
xdb inb b vdd 0 check_inv
xdbb inbb bb vdd 0 check_inv
xdc inc c vdd 0 check_inv
xdcb incb cb vdd 0 check_inv
xdut a ab b bb c cb x xb vdd 0 check_cpl
cx x 0 {load}
cxb xb 0 {load}

.tran 10p 15n 0 10p

* C high: X, P and Q should be high
.measure tran x_c_high find v(x) at=10n
.measure tran xb_c_high find v(xb) at=10n
.measure tran p_c_high find v(xdut.p) at=10n
.measure tran q_c_high find v(xdut.q) at=10n
* C low again: XB, PB and QB should be high
.measure tran x_c_low find v(x) at=15n
.measure tran xb_c_low find v(xb) at=15n
.measure tran pb_c_low find v(xdut.pb) at=15n
.measure tran qb_c_low find v(xdut.qb) at=15n

.control
set num_threads=1
run
.endc
.end
