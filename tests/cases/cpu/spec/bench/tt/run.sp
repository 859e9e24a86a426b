* run at tt
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include cells.spice
x1 in out vdd 0 quad
x2 out o2 vdd 0
+ pair
m3 o2 in 0 0 nmos_plain w=1u l=1u
c1 out 0 2f
.control
tran 20p 10n
tran 10p 2.5n
.endc
.end
