* run at ff, 0.735 V, 0 C
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp 0.0
.param vdd=0.735
.param rscale=0.85
.param wirecap=1.5e-16
.include cells.spice
rload out 0 {1k*rscale}
.param rscale=0.85
.end
