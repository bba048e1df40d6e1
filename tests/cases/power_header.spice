* stand-in for the corner's header
.param vdd=1.2
.subckt kitcap plus minus
c1 plus minus 1p
.ends
