* Frill sizing check: frill_xor3_dcvspgb_1 behind frill_inv_1 drivers, netlist and measures written apart from sizing/
* params.sp gives the model section, temperature, supply, widths and load
.include params.sp

.subckt check_inv in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.78u l=0.13u ng=2
xp out in vdd vdd sg13_lv_pmos w=1.08u l=0.13u ng=3
.ends

.subckt check_xor3 a ab b bb c cb x xb vdd vss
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
* keepers
xk1 q qb vdd vdd sg13_lv_pmos w={wkeep} l=0.13u
xk2 qb q vdd vdd sg13_lv_pmos w={wkeep} l=0.13u
* buffers
xnx x qb vss vss sg13_lv_nmos w={wbn} l=0.13u
xpx x qb vdd vdd sg13_lv_pmos w={wbp} l=0.13u
xnxb xb q vss vss sg13_lv_nmos w={wbn} l=0.13u
xpxb xb q vdd vdd sg13_lv_pmos w={wbp} l=0.13u
.ends

vdd vdd 0 {supply}

* A rises at 1 ns and falls at 3 ns, B and C stay low; each driver inverts its ramp
vina ina 0 pwl(0 {supply} 1n {supply} 1.05n 0 3n 0 3.05n {supply})
vinab inab 0 pwl(0 0 1n 0 1.05n {supply} 3n {supply} 3.05n 0)
vinb inb 0 {supply}
vinbb inbb 0 0
vinc inc 0 {supply}
vincb incb 0 0

xda ina a vdd 0 check_inv
xdab inab ab vdd 0 check_inv
xdb inb b vdd 0 check_inv
xdbb inbb bb vdd 0 check_inv
xdc inc c vdd 0 check_inv
xdcb incb cb vdd 0 check_inv
xdut a ab b bb c cb x xb vdd 0 check_xor3
cx x 0 {load}
cxb xb 0 {load}

.tran 10p 5n 0 10p

* A rising: X rises, XB falls
.measure tran x_rise trig v(ina) val={supply/2} fall=1 targ v(x) val={supply/2} rise=1
.measure tran xb_fall trig v(ina) val={supply/2} fall=1 targ v(xb) val={supply/2} fall=1
* A falling: X falls, XB rises
.measure tran x_fall trig v(ina) val={supply/2} rise=1 targ v(x) val={supply/2} fall=1
.measure tran xb_rise trig v(ina) val={supply/2} rise=1 targ v(xb) val={supply/2} rise=1
* supply charge of each edge
.measure tran charge_rise integ i(vdd) from=1n to=3n
.measure tran charge_fall integ i(vdd) from=3n to=5n

.control
set num_threads=1
run
.endc
.end
