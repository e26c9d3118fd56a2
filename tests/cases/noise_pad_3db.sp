* matched 3 dB T pad in 50 ohm at 27 C, noiseless source, for the noise figure tool
vsrc src 0 dc 0 ac 1
rsrc src in 50 noisy=0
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
