Systematic input offset of the pair primitives, drains held equal

* Each pair takes its tail current from an ideal source and has both drains
* held at one voltage.  The differential input is swept through zero, and the
* offset is the input at which the two drain currents are equal.

.param vcm_n=0.6 vd_n=0.8 vcm_p=0.4 vd_p=0.3
.param itail_small=10u itail_medium=20u itail_large=40u

vsup vdd 0 {vdd}
vid id 0 dc 0
vcmn cmn 0 {vcm_n}
vcmp cmp 0 {vcm_p}

* nmos pairs: tail to ground, body at ground
en1_small g1n_small cmn id 0 0.5
en2_small g2n_small cmn id 0 -0.5
vd1n_small d1n_small 0 {vd_n}
vd2n_small d2n_small 0 {vd_n}
itn_small sn_small 0 {itail_small}
xn_small d1n_small d2n_small g1n_small g2n_small sn_small 0 pair_n_small

en1_medium g1n_medium cmn id 0 0.5
en2_medium g2n_medium cmn id 0 -0.5
vd1n_medium d1n_medium 0 {vd_n}
vd2n_medium d2n_medium 0 {vd_n}
itn_medium sn_medium 0 {itail_medium}
xn_medium d1n_medium d2n_medium g1n_medium g2n_medium sn_medium 0 pair_n_medium

en1_large g1n_large cmn id 0 0.5
en2_large g2n_large cmn id 0 -0.5
vd1n_large d1n_large 0 {vd_n}
vd2n_large d2n_large 0 {vd_n}
itn_large sn_large 0 {itail_large}
xn_large d1n_large d2n_large g1n_large g2n_large sn_large 0 pair_n_large

* pmos pairs: tail from the supply, n-well tied to the tail inside the cell
ep1_small g1p_small cmp id 0 0.5
ep2_small g2p_small cmp id 0 -0.5
vd1p_small d1p_small 0 {vd_p}
vd2p_small d2p_small 0 {vd_p}
itp_small vdd sp_small {itail_small}
xp_small d1p_small d2p_small g1p_small g2p_small sp_small pair_p_small

ep1_medium g1p_medium cmp id 0 0.5
ep2_medium g2p_medium cmp id 0 -0.5
vd1p_medium d1p_medium 0 {vd_p}
vd2p_medium d2p_medium 0 {vd_p}
itp_medium vdd sp_medium {itail_medium}
xp_medium d1p_medium d2p_medium g1p_medium g2p_medium sp_medium pair_p_medium

ep1_large g1p_large cmp id 0 0.5
ep2_large g2p_large cmp id 0 -0.5
vd1p_large d1p_large 0 {vd_p}
vd2p_large d2p_large 0 {vd_p}
itp_large vdd sp_large {itail_large}
xp_large d1p_large d2p_large g1p_large g2p_large sp_large pair_p_large

* Tight tolerances: a default reltol leaves tens of uV of solver error
.options reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
dc vid -2m 2m 10u

let diff_n_small = i(vd1n_small) - i(vd2n_small)
meas dc vbal_n_small when diff_n_small=0
let vos_n_small = abs(vbal_n_small) * 1e6
echo "vos_uv_pair_n_small = $&vos_n_small"

let diff_n_medium = i(vd1n_medium) - i(vd2n_medium)
meas dc vbal_n_medium when diff_n_medium=0
let vos_n_medium = abs(vbal_n_medium) * 1e6
echo "vos_uv_pair_n_medium = $&vos_n_medium"

let diff_n_large = i(vd1n_large) - i(vd2n_large)
meas dc vbal_n_large when diff_n_large=0
let vos_n_large = abs(vbal_n_large) * 1e6
echo "vos_uv_pair_n_large = $&vos_n_large"

let diff_p_small = i(vd1p_small) - i(vd2p_small)
meas dc vbal_p_small when diff_p_small=0
let vos_p_small = abs(vbal_p_small) * 1e6
echo "vos_uv_pair_p_small = $&vos_p_small"

let diff_p_medium = i(vd1p_medium) - i(vd2p_medium)
meas dc vbal_p_medium when diff_p_medium=0
let vos_p_medium = abs(vbal_p_medium) * 1e6
echo "vos_uv_pair_p_medium = $&vos_p_medium"

let diff_p_large = i(vd1p_large) - i(vd2p_large)
meas dc vbal_p_large when diff_p_large=0
let vos_p_large = abs(vbal_p_large) * 1e6
echo "vos_uv_pair_p_large = $&vos_p_large"
.endc

.end
