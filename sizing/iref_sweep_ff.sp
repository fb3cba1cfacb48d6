reference current against supply and temperature, ff
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ff
.include iref_sweep.inc
.end
