.subckt tgate A B EN ENB VDD VSS wn=5u wp=10u l=0.3u
* l = 0.3 um keeps both devices on at mid-rail at 1.08 V and 0 C (about 2 kOhm at 5/10 um)
xn A EN B VSS sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp A ENB B VDD sg13_lv_pmos w={wp} l={l} ng=2 as={wp*0.34u} ad={wp*0.19u} ps={2*wp+1.36u} pd={wp+0.76u}
.ends tgate
