* Estimated wire loads of pfd, as plain capacitors the way extraction writes them

.subckt pfd_wires vdd vss ref fb up upb dn dnb pe hold
Cref ref vss 4f
Cfb fb vss 8f
Cup up vss 6f
Cupb upb vss 6f
Cdn dn vss 6f
Cdnb dnb vss 6f
Cpe pe vss 15f
Chold hold vss 10f
.ends pfd_wires
