fets: on-current of each FET layout against bare kit devices
* ==========================================================================
*  fets.sp : FET layouts against bare kit devices at |Vgs| = |Vds| = vdd
* ==========================================================================

* supplies
Vsupply vdd 0 {vdd}

* nfet layouts (D G S B) and their bare devices
Vlay_fet_n_nf1 dlay_fet_n_nf1 0 {vdd}
Xlay_fet_n_nf1 dlay_fet_n_nf1 vdd 0 0 fet_n_nf1
Vkit_fet_n_nf1 dkit_fet_n_nf1 0 {vdd}
Xkit_fet_n_nf1_1 dkit_fet_n_nf1 vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Vlay_fet_n_nf2_shared dlay_fet_n_nf2_shared 0 {vdd}
Xlay_fet_n_nf2_shared dlay_fet_n_nf2_shared vdd 0 0 fet_n_nf2_shared
Vkit_fet_n_nf2_shared dkit_fet_n_nf2_shared 0 {vdd}
Xkit_fet_n_nf2_shared_1 dkit_fet_n_nf2_shared vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf2_shared_2 dkit_fet_n_nf2_shared vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Vlay_fet_n_nf2_split dlay_fet_n_nf2_split 0 {vdd}
Xlay_fet_n_nf2_split dlay_fet_n_nf2_split vdd 0 0 fet_n_nf2_split
Vkit_fet_n_nf2_split dkit_fet_n_nf2_split 0 {vdd}
Xkit_fet_n_nf2_split_1 dkit_fet_n_nf2_split vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf2_split_2 dkit_fet_n_nf2_split vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Vlay_fet_n_nf3_shared dlay_fet_n_nf3_shared 0 {vdd}
Xlay_fet_n_nf3_shared dlay_fet_n_nf3_shared vdd 0 0 fet_n_nf3_shared
Vkit_fet_n_nf3_shared dkit_fet_n_nf3_shared 0 {vdd}
Xkit_fet_n_nf3_shared_1 dkit_fet_n_nf3_shared vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf3_shared_2 dkit_fet_n_nf3_shared vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf3_shared_3 dkit_fet_n_nf3_shared vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Vlay_fet_n_nf3_split dlay_fet_n_nf3_split 0 {vdd}
Xlay_fet_n_nf3_split dlay_fet_n_nf3_split vdd 0 0 fet_n_nf3_split
Vkit_fet_n_nf3_split dkit_fet_n_nf3_split 0 {vdd}
Xkit_fet_n_nf3_split_1 dkit_fet_n_nf3_split vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf3_split_2 dkit_fet_n_nf3_split vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf3_split_3 dkit_fet_n_nf3_split vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Vlay_fet_n_nf4_shared dlay_fet_n_nf4_shared 0 {vdd}
Xlay_fet_n_nf4_shared dlay_fet_n_nf4_shared vdd 0 0 fet_n_nf4_shared
Vkit_fet_n_nf4_shared dkit_fet_n_nf4_shared 0 {vdd}
Xkit_fet_n_nf4_shared_1 dkit_fet_n_nf4_shared vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf4_shared_2 dkit_fet_n_nf4_shared vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf4_shared_3 dkit_fet_n_nf4_shared vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf4_shared_4 dkit_fet_n_nf4_shared vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Vlay_fet_n_nf4_split dlay_fet_n_nf4_split 0 {vdd}
Xlay_fet_n_nf4_split dlay_fet_n_nf4_split vdd 0 0 fet_n_nf4_split
Vkit_fet_n_nf4_split dkit_fet_n_nf4_split 0 {vdd}
Xkit_fet_n_nf4_split_1 dkit_fet_n_nf4_split vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf4_split_2 dkit_fet_n_nf4_split vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf4_split_3 dkit_fet_n_nf4_split vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xkit_fet_n_nf4_split_4 dkit_fet_n_nf4_split vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15

* pfet layouts (D G S B) and their bare devices
Vlay_fet_p_nf1 dlay_fet_p_nf1 0 0
Xlay_fet_p_nf1 dlay_fet_p_nf1 0 vdd vdd fet_p_nf1
Vkit_fet_p_nf1 dkit_fet_p_nf1 0 0
Xkit_fet_p_nf1_1 dkit_fet_p_nf1 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Vlay_fet_p_nf2_shared dlay_fet_p_nf2_shared 0 0
Xlay_fet_p_nf2_shared dlay_fet_p_nf2_shared 0 vdd vdd fet_p_nf2_shared
Vkit_fet_p_nf2_shared dkit_fet_p_nf2_shared 0 0
Xkit_fet_p_nf2_shared_1 dkit_fet_p_nf2_shared 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf2_shared_2 dkit_fet_p_nf2_shared 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Vlay_fet_p_nf2_split dlay_fet_p_nf2_split 0 0
Xlay_fet_p_nf2_split dlay_fet_p_nf2_split 0 vdd vdd fet_p_nf2_split
Vkit_fet_p_nf2_split dkit_fet_p_nf2_split 0 0
Xkit_fet_p_nf2_split_1 dkit_fet_p_nf2_split 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf2_split_2 dkit_fet_p_nf2_split 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Vlay_fet_p_nf3_shared dlay_fet_p_nf3_shared 0 0
Xlay_fet_p_nf3_shared dlay_fet_p_nf3_shared 0 vdd vdd fet_p_nf3_shared
Vkit_fet_p_nf3_shared dkit_fet_p_nf3_shared 0 0
Xkit_fet_p_nf3_shared_1 dkit_fet_p_nf3_shared 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf3_shared_2 dkit_fet_p_nf3_shared 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf3_shared_3 dkit_fet_p_nf3_shared 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Vlay_fet_p_nf3_split dlay_fet_p_nf3_split 0 0
Xlay_fet_p_nf3_split dlay_fet_p_nf3_split 0 vdd vdd fet_p_nf3_split
Vkit_fet_p_nf3_split dkit_fet_p_nf3_split 0 0
Xkit_fet_p_nf3_split_1 dkit_fet_p_nf3_split 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf3_split_2 dkit_fet_p_nf3_split 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf3_split_3 dkit_fet_p_nf3_split 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Vlay_fet_p_nf4_shared dlay_fet_p_nf4_shared 0 0
Xlay_fet_p_nf4_shared dlay_fet_p_nf4_shared 0 vdd vdd fet_p_nf4_shared
Vkit_fet_p_nf4_shared dkit_fet_p_nf4_shared 0 0
Xkit_fet_p_nf4_shared_1 dkit_fet_p_nf4_shared 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf4_shared_2 dkit_fet_p_nf4_shared 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf4_shared_3 dkit_fet_p_nf4_shared 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf4_shared_4 dkit_fet_p_nf4_shared 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Vlay_fet_p_nf4_split dlay_fet_p_nf4_split 0 0
Xlay_fet_p_nf4_split dlay_fet_p_nf4_split 0 vdd vdd fet_p_nf4_split
Vkit_fet_p_nf4_split dkit_fet_p_nf4_split 0 0
Xkit_fet_p_nf4_split_1 dkit_fet_p_nf4_split 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf4_split_2 dkit_fet_p_nf4_split 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf4_split_3 dkit_fet_p_nf4_split 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkit_fet_p_nf4_split_4 dkit_fet_p_nf4_split 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.control
op

* each layout against its bare devices; an entry never set stays 0 and fails the row
let ratio = vector(14) * 0
let ratio_fet_n_nf1 = i(vlay_fet_n_nf1) / i(vkit_fet_n_nf1)
let ratio[0] = ratio_fet_n_nf1
echo "ion_ratio_fet_n_nf1 = $&ratio_fet_n_nf1"
let ratio_fet_n_nf2_shared = i(vlay_fet_n_nf2_shared) / i(vkit_fet_n_nf2_shared)
let ratio[1] = ratio_fet_n_nf2_shared
echo "ion_ratio_fet_n_nf2_shared = $&ratio_fet_n_nf2_shared"
let ratio_fet_n_nf2_split = i(vlay_fet_n_nf2_split) / i(vkit_fet_n_nf2_split)
let ratio[2] = ratio_fet_n_nf2_split
echo "ion_ratio_fet_n_nf2_split = $&ratio_fet_n_nf2_split"
let ratio_fet_n_nf3_shared = i(vlay_fet_n_nf3_shared) / i(vkit_fet_n_nf3_shared)
let ratio[3] = ratio_fet_n_nf3_shared
echo "ion_ratio_fet_n_nf3_shared = $&ratio_fet_n_nf3_shared"
let ratio_fet_n_nf3_split = i(vlay_fet_n_nf3_split) / i(vkit_fet_n_nf3_split)
let ratio[4] = ratio_fet_n_nf3_split
echo "ion_ratio_fet_n_nf3_split = $&ratio_fet_n_nf3_split"
let ratio_fet_n_nf4_shared = i(vlay_fet_n_nf4_shared) / i(vkit_fet_n_nf4_shared)
let ratio[5] = ratio_fet_n_nf4_shared
echo "ion_ratio_fet_n_nf4_shared = $&ratio_fet_n_nf4_shared"
let ratio_fet_n_nf4_split = i(vlay_fet_n_nf4_split) / i(vkit_fet_n_nf4_split)
let ratio[6] = ratio_fet_n_nf4_split
echo "ion_ratio_fet_n_nf4_split = $&ratio_fet_n_nf4_split"
let ratio_fet_p_nf1 = i(vlay_fet_p_nf1) / i(vkit_fet_p_nf1)
let ratio[7] = ratio_fet_p_nf1
echo "ion_ratio_fet_p_nf1 = $&ratio_fet_p_nf1"
let ratio_fet_p_nf2_shared = i(vlay_fet_p_nf2_shared) / i(vkit_fet_p_nf2_shared)
let ratio[8] = ratio_fet_p_nf2_shared
echo "ion_ratio_fet_p_nf2_shared = $&ratio_fet_p_nf2_shared"
let ratio_fet_p_nf2_split = i(vlay_fet_p_nf2_split) / i(vkit_fet_p_nf2_split)
let ratio[9] = ratio_fet_p_nf2_split
echo "ion_ratio_fet_p_nf2_split = $&ratio_fet_p_nf2_split"
let ratio_fet_p_nf3_shared = i(vlay_fet_p_nf3_shared) / i(vkit_fet_p_nf3_shared)
let ratio[10] = ratio_fet_p_nf3_shared
echo "ion_ratio_fet_p_nf3_shared = $&ratio_fet_p_nf3_shared"
let ratio_fet_p_nf3_split = i(vlay_fet_p_nf3_split) / i(vkit_fet_p_nf3_split)
let ratio[11] = ratio_fet_p_nf3_split
echo "ion_ratio_fet_p_nf3_split = $&ratio_fet_p_nf3_split"
let ratio_fet_p_nf4_shared = i(vlay_fet_p_nf4_shared) / i(vkit_fet_p_nf4_shared)
let ratio[12] = ratio_fet_p_nf4_shared
echo "ion_ratio_fet_p_nf4_shared = $&ratio_fet_p_nf4_shared"
let ratio_fet_p_nf4_split = i(vlay_fet_p_nf4_split) / i(vkit_fet_p_nf4_split)
let ratio[13] = ratio_fet_p_nf4_split
echo "ion_ratio_fet_p_nf4_split = $&ratio_fet_p_nf4_split"

* the least of them
let ion_ratio_worst = vecmin(ratio)
echo "ion_ratio_worst = $&ion_ratio_worst"
.endc
.end
