* the same pad with its source resistor left noisy at temp=16.85, which ngspice 45 runs at 317 K
vsrc src 0 dc 0 ac 1
rsrc src in 50 temp=16.85
r1 in mid 8.549
r2 mid 0 141.9
r3 mid out 8.549
rload out 0 50
.temp 27

.control
set num_threads=1
noise v(out) vsrc lin 1 9.5g 9.5g 1
setplot noise1
let noise_total = onoise_spectrum^2
let noise_load = onoise_rload^2
let noise_gain = (onoise_spectrum / inoise_spectrum)^2
let c_shunt = onoise_r2^2
print noise_total
print noise_load
print noise_gain
print c_shunt
.endc
.end
