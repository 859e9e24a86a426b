orata_bias output current noise, tt
.include build/corners/tt.spice
.include cir/orata_bias.sp

* One consumer unit is split from the load and its drain current is read as a
* voltage through hsense (1 V per A), because .noise only takes a voltage output.

vsupply vdd_bias 0 {vdd} ac 1
xbuf vdd_bias 0 0 vdd_bias vdd_bias en sky130_fd_sc_hd__buf_2
xbias vdd_bias 0 en nb ready orata_bias
xload vdd_bias nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=39
xwire nb 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
vsense vdd_bias unit_drain 0
xunit unit_drain nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
hsense unit_noise 0 vsense 1

.control
op
let iout_ua = (@m.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb2.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb3.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xnb4.msky130_fd_pr__nfet_01v8[id])*1e6
let unit_ua = i(vsense)*1e6
print iout_ua unit_ua

noise v(unit_noise) vsupply dec 20 1k 1G 1
setplot noise2
let unit_noise_na = onoise_total*1e9
let resistor_noise_na = sqrt(onoise_total_r.xbias.xr.x0.rbody_thermal^2 + onoise_total_r.xbias.xr.x0.rhead_thermal^2)*1e9
let unit_own_noise_na = onoise_total.m.xunit.msky130_fd_pr__nfet_01v8*1e9
let reference_noise_na = sqrt(unit_noise_na^2 - unit_own_noise_na^2)
print unit_noise_na unit_own_noise_na reference_noise_na resistor_noise_na
setplot noise1
let density_1mhz = onoise_spectrum[60]
let resistor_density_1mhz = onoise_r.xbias.xr.x0.rbody_thermal[60]
print frequency[60] density_1mhz resistor_density_1mhz
.endc
.end
