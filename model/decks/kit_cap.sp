* kit capacitor against its drawn side
* Three square sky130_fd_pr__cap_mim_m3_1, each held at 0 V through a 1 MH inductor, so at
* 1 MHz each sees only its AC current source. The runner sets the sides in um.
.param side_a=4 side_b=8 side_c=16

* one capacitor a side
va a_b 0 0
la a_b a 1e6
xca a 0 sky130_fd_pr__cap_mim_m3_1 w={side_a} l={side_a}
ia 0 a dc 0 ac 1
vb b_b 0 0
lb b_b b 1e6
xcb b 0 sky130_fd_pr__cap_mim_m3_1 w={side_b} l={side_b}
ib 0 b dc 0 ac 1
vc c_b 0 0
lc c_b c 1e6
xcc c 0 sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
ic 0 c dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1e6 1e6
let c_a = real(imag(1 / v(a)) / (2 * pi * frequency))
let c_b = real(imag(1 / v(b)) / (2 * pi * frequency))
let c_c = real(imag(1 / v(c)) / (2 * pi * frequency))
print c_a c_b c_c
wrdata kit_cap.data c_a c_b c_c
.endc
