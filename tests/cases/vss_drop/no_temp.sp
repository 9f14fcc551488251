* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include "/work/project/build/spice/design_params.spice"
