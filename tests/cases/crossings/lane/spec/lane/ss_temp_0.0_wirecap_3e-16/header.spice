* ss temp=0.0 wirecap=3e-16
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 0.0
.param vdd=0.665
.param rscale=1.15
.param cscale=1.15
.param wirecap=3e-16
