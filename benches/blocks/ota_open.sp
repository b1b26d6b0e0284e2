* pawl_ota open loop at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/pawl_ota_pair.spice
.include ../../build/xschem/pawl_ota_stages.spice
.include ../../spice/pawl_ota.spice

.param supply=1.8 vcm=0.72 tempc=27
.include ota_open_body.spice
