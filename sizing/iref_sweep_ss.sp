reference current against supply and temperature, ss
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.include iref_sweep.inc
.end
