* clk_phmux, behavioural: ideal select
.subckt clk_phmux ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 phsel2 phsel1 phsel0 ck vdd vss
Bsel ck vss V = v(ph0)*(1-u(v(phsel0)-0.5*v(vdd)))*(1-u(v(phsel1)-0.5*v(vdd)))*(1-u(v(phsel2)-0.5*v(vdd))) + v(ph1)*u(v(phsel0)-0.5*v(vdd))*(1-u(v(phsel1)-0.5*v(vdd)))*(1-u(v(phsel2)-0.5*v(vdd))) + v(ph2)*(1-u(v(phsel0)-0.5*v(vdd)))*u(v(phsel1)-0.5*v(vdd))*(1-u(v(phsel2)-0.5*v(vdd))) + v(ph3)*u(v(phsel0)-0.5*v(vdd))*u(v(phsel1)-0.5*v(vdd))*(1-u(v(phsel2)-0.5*v(vdd))) + v(ph4)*(1-u(v(phsel0)-0.5*v(vdd)))*(1-u(v(phsel1)-0.5*v(vdd)))*u(v(phsel2)-0.5*v(vdd)) + v(ph5)*u(v(phsel0)-0.5*v(vdd))*(1-u(v(phsel1)-0.5*v(vdd)))*u(v(phsel2)-0.5*v(vdd)) + v(ph6)*(1-u(v(phsel0)-0.5*v(vdd)))*u(v(phsel1)-0.5*v(vdd))*u(v(phsel2)-0.5*v(vdd)) + v(ph7)*u(v(phsel0)-0.5*v(vdd))*u(v(phsel1)-0.5*v(vdd))*u(v(phsel2)-0.5*v(vdd))
.ends
