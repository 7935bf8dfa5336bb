* ss_hot
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=1
.temp 105
.param vdd=1.62
.param vcm=0.8
.param vrefp=1.3
.param vrefn=0.3
