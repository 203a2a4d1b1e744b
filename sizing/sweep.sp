Operating points of sg13_lv_nmos and sg13_lv_pmos over Vgs, Vds, Vsb and L

* corner.sp, which sizing/tables.tcl writes beside this deck, loads the MOS
* corner and sets the temperature. Every device is one finger 2 um wide, the
* finger that the op-amp's devices are drawn with, since the current density
* of these models grows with the finger's width (at L = 1 um and Vgs = 0.39 V
* a 24 um finger carries 1.9 times the current a um of a 1 um one). The pmos
* devices see the negated voltages, so one sweep serves both types.

.include corner.sp

vg g 0 0
vd d 0 0
vb b 0 0
egp gp 0 g 0 -1
edp dp 0 d 0 -1
ebp bp 0 b 0 -1

xn1 d g 0 b sg13_lv_nmos w=2u l=0.13u
xn2 d g 0 b sg13_lv_nmos w=2u l=0.25u
xn3 d g 0 b sg13_lv_nmos w=2u l=0.5u
xn4 d g 0 b sg13_lv_nmos w=2u l=1u
xn5 d g 0 b sg13_lv_nmos w=2u l=2u
xn6 d g 0 b sg13_lv_nmos w=2u l=4u
xp1 dp gp 0 bp sg13_lv_pmos w=2u l=0.13u
xp2 dp gp 0 bp sg13_lv_pmos w=2u l=0.25u
xp3 dp gp 0 bp sg13_lv_pmos w=2u l=0.5u
xp4 dp gp 0 bp sg13_lv_pmos w=2u l=1u
xp5 dp gp 0 bp sg13_lv_pmos w=2u l=2u
xp6 dp gp 0 bp sg13_lv_pmos w=2u l=4u

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let n = 1
while n <= 6
  save @n.xn{$&n}.nsg13_lv_nmos[ids] @n.xn{$&n}.nsg13_lv_nmos[gm] @n.xn{$&n}.nsg13_lv_nmos[gds] @n.xn{$&n}.nsg13_lv_nmos[cgg]
  save @n.xp{$&n}.nsg13_lv_pmos[ids] @n.xp{$&n}.nsg13_lv_pmos[gm] @n.xp{$&n}.nsg13_lv_pmos[gds] @n.xp{$&n}.nsg13_lv_pmos[cgg]
  let n = n + 1
end

* Vds 0 gives the triode conductance; Vsb is the source above the body
foreach vds 0 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1.0
  foreach vsb 0 0.2 0.4 0.6
    alter vd dc = $vds
    alter vb dc = -$vsb
    dc vg 0 1.2 0.01
    wrdata sweep_{$vds}_{$vsb}.txt all
  end
end
.endc
.end
