* run at tt, 1.8 V, 27 C
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1
.temp 27
.param vdd=1.8
.include "/work/project/build/spice/design_params.spice"
Vdd vdd 0 {vdd}
