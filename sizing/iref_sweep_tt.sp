reference current against supply and temperature, tt
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include iref_sweep.inc
.end
