* ss wscale=2.0
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 105
.param vdd=0.665
.param rscale=1.15
.param cscale=1.1
.param wscale=2.0
.param rref_err=0.01
