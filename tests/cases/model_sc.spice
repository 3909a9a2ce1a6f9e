.subckt sc1 vinp vinn vrefp vrefn vcm vcmota sp sn outp outn p1 p2 sin sinb scm scmb dp dpb dn dnb rst vdd vss
X1 rp lp cap_cmim l=12.86u w=12.86u
X2 rn ln cap_cmim l=12.86u w=12.86u
X3 rp lp cap_cmim l=12.86u w=12.86u
X4 rn ln cap_cmim l=12.86u w=12.86u
X5 rp lp cap_cmim l=12.86u w=12.86u
X6 rn ln cap_cmim l=12.86u w=12.86u
X7 rp lp cap_cmim l=12.86u w=12.86u
X8 rn ln cap_cmim l=12.86u w=12.86u
X9 rp lp cap_cmim l=12.86u w=12.86u
X10 rn ln cap_cmim l=12.86u w=12.86u
X11 rp lp cap_cmim l=12.86u w=12.86u
X12 rn ln cap_cmim l=12.86u w=12.86u
X13 sp outn cap_cmim l=12.86u w=12.86u
X14 sn outp cap_cmim l=12.86u w=12.86u
X15 sp outn cap_cmim l=12.86u w=12.86u
X16 sn outp cap_cmim l=12.86u w=12.86u
X17 sp outn cap_cmim l=12.86u w=12.86u
X18 sn outp cap_cmim l=12.86u w=12.86u
X19 sp outn cap_cmim l=12.86u w=12.86u
X20 sn outp cap_cmim l=12.86u w=12.86u
X21 sp outn cap_cmim l=12.86u w=12.86u
X22 sn outp cap_cmim l=12.86u w=12.86u
X23 sp outn cap_cmim l=12.86u w=12.86u
X24 sn outp cap_cmim l=12.86u w=12.86u
X25 sp outn cap_cmim l=12.86u w=12.86u
X26 sn outp cap_cmim l=12.86u w=12.86u
X27 sp outn cap_cmim l=12.86u w=12.86u
X28 sn outp cap_cmim l=12.86u w=12.86u
X29 sp outn cap_cmim l=12.86u w=12.86u
X30 sn outp cap_cmim l=12.86u w=12.86u
X31 sp outn cap_cmim l=12.86u w=12.86u
X32 sn outp cap_cmim l=12.86u w=12.86u
X33 sp outn cap_cmim l=12.86u w=12.86u
X34 sn outp cap_cmim l=12.86u w=12.86u
X35 sp outn cap_cmim l=12.86u w=12.86u
X36 sn outp cap_cmim l=12.86u w=12.86u
X37 sp outn cap_cmim l=12.86u w=12.86u
X38 sn outp cap_cmim l=12.86u w=12.86u
X39 sp outn cap_cmim l=12.86u w=12.86u
X40 sn outp cap_cmim l=12.86u w=12.86u
X41 sp outn cap_cmim l=12.86u w=12.86u
X42 sn outp cap_cmim l=12.86u w=12.86u
X43 sp outn cap_cmim l=12.86u w=12.86u
X44 sn outp cap_cmim l=12.86u w=12.86u
X45 sp outn cap_cmim l=12.86u w=12.86u
X46 sn outp cap_cmim l=12.86u w=12.86u
X47 sp outn cap_cmim l=12.86u w=12.86u
X48 sn outp cap_cmim l=12.86u w=12.86u
X49 vss vss cap_cmim l=12.86u w=12.86u
X50 vss vss cap_cmim l=12.86u w=12.86u
X51 vss vss cap_cmim l=12.86u w=12.86u
X52 vss vss cap_cmim l=12.86u w=12.86u
Cw0 rp lp 5.2e-15
.ends
.subckt ota1 inp inn outp outn vocm ibias vdd vss
X1 rp lp cap_cmim l=12.86u w=12.86u
.ends
