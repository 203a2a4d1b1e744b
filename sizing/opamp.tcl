# Sizing of the Miller op-amp by section 3 of "A Classic Wide Band
# Operational Amplifier Design", turned to our polarity (pmos pair, nmos
# mirror and driver, nmos triode M8), with device data from the tables.
#
# The procedure sizes each device at its own worst corner, then evaluates the
# whole design at every corner of the specification from the tables, with the
# currents that the bias mirrors set. Run as tclsh sizing/opamp.tcl [study],
# from the project's root, with the committed tables in sizing/tables.

set sizing_dir [file dirname [file normalize [info script]]]
source [file join $sizing_dir table.tcl]

namespace eval sizing {
    variable tables_dir [file join $sizing_dir tables]
    variable loaded [dict create]
    variable pi 3.141592653589793

    # What the specification and the plan ask
    variable targets [dict create \
        cl 2e-12 ugf 20e6 gb_worst 28e6 slew 10e6 vcm 0.4 ibias 10e-6 \
        cap_wcs 1.1 cap_bcs 0.9 \
        headroom 0.15 stack 0.1 idd_typ 100e-6 idd_max 150e-6 pole_ratio 3.0 \
        gain_worst 60.0 gain_tt 64.0 yield_gain 60.5 yield_ugf 21e6 yield_pm 58.0 \
        offset 4.5e-3 avt_n 3.9e-3 avt_p 2.2e-3 pm_min 55.0]

    # The design's choices: Cc, the gain-bandwidth that gm1 is sized for (a
    # little above the budget's 28 MHz, so that the tables' interpolation
    # cannot leave it just short), lengths (um), gm/Id at the sizing corner,
    # and the M10 and M11 branch current
    variable choices [dict create \
        cc 1e-12 gb 29e6 \
        l_pair 1 gm_id_pair 20 \
        l_mirror 2 l_driver 1 gm_id_driver 8 \
        l_source 1 gm_id_bias 10 \
        l_triode 1 gm_id_m10 18 i_branch 5e-6 rz_scale 1.0]

    # The corners of the specification: MOS corner, temperature, supply, cap
    variable corners {
        tt_27_1v20   {tt 27  1.20 typ}
        tt_m40_1v08  {tt m40 1.08 typ}  tt_m40_1v32  {tt m40 1.32 typ}
        tt_125_1v08  {tt 125 1.08 typ}  tt_125_1v32  {tt 125 1.32 typ}
        ss_m40_1v08  {ss m40 1.08 wcs}  ss_m40_1v32  {ss m40 1.32 wcs}
        ss_125_1v08  {ss 125 1.08 wcs}  ss_125_1v32  {ss 125 1.32 wcs}
        ff_m40_1v08  {ff m40 1.08 bcs}  ff_m40_1v32  {ff m40 1.32 bcs}
        ff_125_1v08  {ff 125 1.08 bcs}  ff_125_1v32  {ff 125 1.32 bcs}
    }
}

proc sizing::table {type corner temp} {
    variable tables_dir
    variable loaded
    set key ${type}_${corner}_$temp
    if {![dict exists $loaded $key]} {
        dict set loaded $key [load_table [file join $tables_dir $key.tbl.gz]]
    }
    return [dict get $loaded $key]
}

# The report's equation 10: the input pair's transconductance for a gain-
# bandwidth product GB (Hz) with Cc
proc sizing::gm_input {gb cc} {
    variable pi
    return [expr {2 * $pi * $gb * $cc}]
}

# Equation 11: the driver's transconductance, gm6/gm1 = 2.2 CL/Cc
proc sizing::gm_driver {gm1 cl cc} {
    return [expr {2.2 * $cl / $cc * $gm1}]
}

# The nulling resistance that puts the zero on the load pole, Rz = (1 + CL/Cc)/gm6
proc sizing::rz_target {gm6 cl cc} {
    return [expr {(1 + $cl / $cc) / $gm6}]
}

# Finding 9's form of equation 13: (W/L)8 = (W/L)10 (gm6/gm10) Cc/(Cc + CL)
proc sizing::w_over_l_triode {wl10 gm6 gm10 cc cl} {
    return [expr {$wl10 * $gm6 / $gm10 * $cc / ($cc + $cl)}]
}

# Slew rates of our polarity: M6 pulls OUT down, so the falling edge is set by
# the tail alone and the rising edge also by M7 charging CL and Cc
proc sizing::slew_fall {i5 cc} {
    return [expr {$i5 / $cc}]
}

proc sizing::slew_rise {i5 i7 cc cl} {
    return [expr {min($i5 / $cc, $i7 / ($cl + $cc))}]
}

# A width in whole fingers of the tables' finger, rounded up
proc sizing::fingers {w} {
    variable finger
    return [expr {max(1, int(ceil($w / $finger - 1e-9))) * $finger}]
}

# Width (um, whole fingers) that carries a current at a bias, and its Vgs
proc sizing::width_at {type corner temp l vds vsb gm_id current} {
    set table [table $type $corner $temp]
    set vgs [solve_vgs $table gm_id $gm_id $l $vds $vsb 0.15 1.2]
    set density [lookup $table id_w $l $vds $vsb $vgs]
    return [list [fingers [expr {$current / $density}]] $vgs]
}

# Figures of a device of width w (um) carrying a current at a corner:
# vgs, gm, gds, cgg (all of the whole device)
proc sizing::operate {type corner temp l w vds vsb current} {
    set table [table $type $corner $temp]
    set vgs [solve_vgs $table id_w [expr {$current / $w}] $l $vds $vsb 0.05 1.2]
    set result [dict create vgs $vgs]
    foreach {name column} {gm gm_w gds gds_w cgg cgg_w} {
        dict set result $name [expr {$w * [lookup $table $column $l $vds $vsb $vgs]}]
    }
    return $result
}

# Triode conductance of a device at Vds = 0
proc sizing::triode {corner temp l w vgs vsb} {
    set table [table nmos $corner $temp]
    return [expr {$w * [lookup $table gds_w $l 0 $vsb $vgs]}]
}

# The hand design, sized at the corners that bind each device
proc sizing::design {choices} {
    variable targets
    dict with targets {}
    dict with choices {}
    set d [dict create cc $cc]
    if {$cc <= 0.22 * $cl} {
        error "Cc = $cc F is not above 0.22 CL (equation 1)"
    }

    # Input pair: gm1 = GB Cc at ss, 125 C with Cc at wcs (finding 4). Its
    # width follows once the mirror sets its drain voltage.
    set gm1 [gm_input $gb [expr {$cc * $cap_wcs}]]
    set i1 [expr {$gm1 / $gm_id_pair}]
    dict set d M5 [dict create type pmos l $l_source i [expr {2 * $i1}]]

    # Driver: gm6 = 2.2 (CL/Cc) gm1 at the same corner
    set gm6 [gm_driver $gm1 $cl $cc]
    set i6 [expr {$gm6 / $gm_id_driver}]
    lassign [width_at nmos ss 125 $l_driver 0.4 0 $gm_id_driver $i6] w6 vgs6
    dict set d M6 [dict create type nmos l $l_driver w $w6 i $i6]
    dict set d M7 [dict create type pmos l $l_source i $i6]

    # Mirror: equation 12, the same Vgs as M6 at tt, so the first stage's
    # output rests at Vgs6 and M6 carries its drawn current
    set t6 [operate nmos tt 27 $l_driver $w6 0.4 0 $i6]
    set vgs6_tt [dict get $t6 vgs]
    set density [lookup [table nmos tt 27] id_w $l_mirror $vgs6_tt 0 $vgs6_tt]
    dict set d M3 [dict create type nmos l $l_mirror w [fingers [expr {$i1 / $density}]] i $i1]

    # The pair's drain sits at the mirror's Vgs, its source at VCM + |Vgs1|
    set vgs3 [dict get [operate nmos ss 125 $l_mirror [dict get $d M3 w] 0.3 0 $i1] vgs]
    lassign [width_at pmos ss 125 $l_pair 0.3 0 $gm_id_pair $i1] w1 vgs1
    set vds1 [expr {$vcm + $vgs1 - $vgs3}]
    lassign [width_at pmos ss 125 $l_pair $vds1 0 $gm_id_pair $i1] w1 vgs1
    dict set d M1 [dict create type pmos l $l_pair w $w1 i $i1]

    # M11 copies Vgs6 (equation 14) in whole fingers, so the branch takes the
    # current that keeps M11 at M6's density; M10 sits on it with its body effect
    set w11 [fingers [expr {$w6 * $i_branch / $i6}]]
    set i_branch [expr {$i6 * $w11 / $w6}]
    dict set d M11 [dict create type nmos l $l_driver w $w11 i $i_branch]
    lassign [width_at nmos tt 27 $l_triode $vgs6_tt $vgs6_tt $gm_id_m10 $i_branch] w10
    set vgs10 [dict get [operate nmos tt 27 $l_triode $w10 $vgs6_tt $vgs6_tt $i_branch] vgs]
    dict set d M10 [dict create type nmos l $l_triode w $w10 i $i_branch]
    dict set d M12 [dict create type pmos l $l_source i $i_branch]

    # M8 from its triode conductance at Vgs10 with its source at Vgs6
    set rz [expr {$rz_scale * [rz_target [dict get $t6 gm] $cl $cc]}]
    set g8 [triode tt 27 $l_triode 1.0 $vgs10 $vgs6_tt]
    # M8 carries no current, so its width goes to the nearest whole finger
    set w8 [expr {max(1, round(1.0 / ($rz * $g8) / $sizing::finger)) * $sizing::finger}]
    dict set d M8 [dict create type nmos l $l_triode w $w8 i 0]
    dict set d rz $rz

    # Bias mirror from IBIAS: M9 at its gm/Id, the others by their currents
    lassign [width_at pmos tt 27 $l_source 0.3 0 $gm_id_bias $ibias] w9 vgs9
    dict set d M9 [dict create type pmos l $l_source w $w9 i $ibias]
    foreach name {M5 M7 M12} {
        dict set d $name w [fingers [expr {$w9 * [dict get $d $name i] / $ibias}]]
    }
    return $d
}

# A device of the design at a corner and bias
proc sizing::at {d name corner temp vds vsb} {
    return [operate [dict get $d $name type] $corner $temp [dict get $d $name l] \
        [dict get $d $name w] $vds $vsb [dict get $d $name i]]
}

# A diode-connected device, whose drain sits at its own Vgs
proc sizing::diode {d name corner temp vsb} {
    set point [at $d $name $corner $temp 0.4 $vsb]
    return [at $d $name $corner $temp [dict get $point vgs] $vsb]
}

# The design at one corner: operating points and the small-signal estimates
proc sizing::evaluate {d corner_name} {
    variable targets
    variable corners
    variable pi
    dict with targets {}
    lassign [dict get $corners $corner_name] corner temp vdd cap
    set cc [expr {[dict get $d cc] * ($cap eq "wcs" ? $cap_wcs : ($cap eq "bcs" ? $cap_bcs : 1.0))}]

    # The devices at their nodes. The first-stage output rests at Vgs6, and a
    # drain voltage beyond the tables' 0 to 1 V is taken at the table's edge;
    # the headroom budget reports where M5 or M1 would leave saturation.
    set m3 [diode $d M3 $corner $temp 0]
    set vgs3 [dict get $m3 vgs]
    set m6 [at $d M6 $corner $temp $vcm 0]
    set vgs6 [dict get $m6 vgs]
    set m4 [at $d M3 $corner $temp $vgs6 0]
    set m1 [at $d M1 $corner $temp 0.3 0]
    set vds1 [expr {max(0.0, min(1.0, $vcm + [dict get $m1 vgs] - $vgs6))}]
    set m1 [at $d M1 $corner $temp $vds1 0]
    set vgs1 [dict get $m1 vgs]
    set m7 [at $d M7 $corner $temp [expr {min(1.0, $vdd - $vcm)}] 0]
    set m11 [diode $d M11 $corner $temp 0]
    set vgs11 [dict get $m11 vgs]
    set m10 [diode $d M10 $corner $temp $vgs11]
    set vgs10 [dict get $m10 vgs]
    set vgs8 [expr {$vgs11 + $vgs10 - $vgs6}]
    set g8 [triode $corner $temp [dict get $d M8 l] [dict get $d M8 w] $vgs8 $vgs6]
    set rz [expr {1.0 / $g8}]

    # Gain, poles and zeros
    set gm1 [dict get $m1 gm]
    set gm6 [dict get $m6 gm]
    set gm3 [dict get $m3 gm]
    set a1 [expr {$gm1 / ([dict get $m1 gds] + [dict get $m4 gds])}]
    set a2 [expr {$gm6 / ([dict get $m6 gds] + [dict get $m7 gds])}]
    set gain_db [expr {20 * log10($a1 * $a2)}]
    # First-stage node: Cgs6 and a third of the drain-side gate charge of M2 and M4
    set c1 [expr {[dict get $m6 cgg] + ([dict get $m1 cgg] + [dict get $m4 cgg]) / 3.0}]
    set wu [expr {$gm1 / $cc}]
    set p2 [expr {$gm6 * $cc / ($c1 * $cc + $cl * $cc + $c1 * $cl)}]
    set z [expr {$rz > 1.0 / $gm6 ? 1.0 / ($cc * ($rz - 1.0 / $gm6)) : -1.0 / ($cc * (1.0 / $gm6 - $rz))}]
    set p3 [expr {1.0 / ($rz * $c1)}]
    set pm_mirror [expr {$gm3 / ([dict get $m3 cgg] + [dict get $m4 cgg])}]
    set phase [expr {atan($wu / $p2) + atan($wu / $p3) + atan($wu / $pm_mirror) \
                     - atan($wu / (2 * $pm_mirror)) - ($z > 0 ? atan($wu / $z) : -atan($wu / -$z))}]
    set pm [expr {90.0 - $phase * 180.0 / $pi}]

    set i5 [dict get $d M5 i]
    set i7 [dict get $d M7 i]
    set idd [expr {$ibias + $i5 + $i7 + [dict get $d M12 i]}]

    # Offset at 3 sigma from the kit's Vth mismatch (per um of sqrt(WL)),
    # the mirror's referred to the input by gm3/gm1
    set sigma1 [expr {sqrt(2) * $avt_p / sqrt([dict get $d M1 w] * [dict get $d M1 l])}]
    set sigma3 [expr {sqrt(2) * $avt_n / sqrt([dict get $d M3 w] * [dict get $d M3 l]) * $gm3 / $gm1}]
    set offset [expr {3 * sqrt($sigma1 ** 2 + $sigma3 ** 2)}]
    return [dict create corner $corner_name vdd $vdd cc $cc \
        vgs1 $vgs1 vgs3 $vgs3 vgs6 $vgs6 vgs10 $vgs10 vgs11 $vgs11 vgs8 $vgs8 \
        gm1 $gm1 gm6 $gm6 rz $rz rz_gm6 [expr {$rz * $gm6}] \
        gain_db $gain_db ugf [expr {$wu / (2 * $pi)}] p2 [expr {$p2 / (2 * $pi)}] \
        z [expr {$z / (2 * $pi)}] mirror_pole [expr {$pm_mirror / (2 * $pi)}] pm $pm \
        headroom [expr {$vdd - $vcm - $vgs1}] stack [expr {$vdd - $vgs11 - $vgs10}] \
        idd $idd offset $offset slew_fall [slew_fall $i5 $cc] slew_rise [slew_rise $i5 $i7 $cc $cl]]
}

# The worst of one figure over corners: {corner value}, the least for a
# minimum limit and the greatest for a maximum
proc sizing::worst {values sense} {
    if {[dict size $values] == 0} {
        error "no values to judge"
    }
    set best_corner ""
    set best ""
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "the value at $corner is no number: '$value'"
        }
        if {$best eq "" || ($sense eq "min" ? $value < $best : $value > $best)} {
            set best_corner $corner
            set best $value
        }
    }
    return [list $best_corner $best]
}

# One budget: {pass worst_corner worst_value margin}
proc sizing::budget {values sense limit} {
    lassign [worst $values $sense] corner value
    set margin [expr {$sense eq "min" ? $value - $limit : $limit - $value}]
    return [list [expr {$margin >= 0}] $corner $value $margin]
}

# Every budget of the plan, each at its corners
proc sizing::budgets {evaluations} {
    variable targets
    dict with targets {}
    # key, title, sense, limit (a target's name or a number), corners, and
    # the scale that the report prints the figure in
    set rows {
        {headroom      "tail headroom, V"               min headroom   {ss_m40_1v08} 1}
        {stack         "M8 bias stack, V"               min stack      {ss_m40_1v08} 1}
        {idd           "supply current, uA"             max idd_max    {tt_27_1v20} 1e6}
        {idd           "supply current against 100 uA, uA" max idd_typ {tt_27_1v20} 1e6}
        {gm1           "gm1 over 2 pi 28 MHz Cc"        min 1.0        {ss_125_1v08 ss_125_1v32} 1}
        {mirror_ratio  "mirror pole over UGF"           min pole_ratio {ss_125_1v08 ss_125_1v32} 1}
        {gain_db       "DC gain, dB"                    min gain_worst all 1}
        {gain_tt       "DC gain at tt, dB"              min gain_tt    {tt_27_1v20} 1}
        {yield_gain    "gain at the yield corners, dB"  min yield_gain {ss_m40_1v08 ss_125_1v08} 1}
        {yield_ugf     "UGF at the yield corners, MHz"  min yield_ugf  {ss_m40_1v08 ss_125_1v08} 1e-6}
        {yield_pm      "PM at the yield corners, deg"   min yield_pm   {ss_m40_1v08 ss_125_1v08} 1}
        {pm            "PM, deg"                        min pm_min     all 1}
        {slew          "slower slew rate, V/us"         min slew       all 1e-6}
        {offset        "offset at 3 sigma, mV"          max offset     all 1e3}
    }
    set result {}
    foreach row $rows {
        lassign $row key title sense limit_name corner_list scale
        set limit [expr {[string is double -strict $limit_name] ? $limit_name : [dict get $targets $limit_name]}]
        set values [dict create]
        dict for {corner e} $evaluations {
            if {$corner_list ne "all" && $corner ni $corner_list} {
                continue
            }
            switch -- $key {
                gm1 { set value [expr {[dict get $e gm1] / [gm_input $gb_worst [dict get $e cc]]}] }
                mirror_ratio { set value [expr {[dict get $e mirror_pole] / [dict get $e ugf]}] }
                gain_tt - yield_gain { set value [dict get $e gain_db] }
                yield_ugf { set value [dict get $e ugf] }
                yield_pm { set value [dict get $e pm] }
                slew { set value [expr {min([dict get $e slew_fall], [dict get $e slew_rise])}] }
                default { set value [dict get $e $key] }
            }
            dict set values $corner $value
        }
        lappend result [list $title $sense $limit $scale {*}[budget $values $sense $limit]]
    }
    return $result
}

proc sizing::evaluate_all {d} {
    variable corners
    set evaluations [dict create]
    foreach corner [dict keys $corners] {
        dict set evaluations $corner [evaluate $d $corner]
    }
    return $evaluations
}

proc sizing::report {d evaluations} {
    variable targets
    set lines {}
    lappend lines "Sizes (the hand design, as the report's Table 2)" ""
    lappend lines [format "%-4s %-5s %8s %6s %8s" device type W_um L_um I_uA]
    foreach name {M1 M3 M5 M6 M7 M8 M9 M10 M11 M12} {
        set row [dict get $d $name]
        lappend lines [format "%-4s %-5s %8.2f %6.2f %8.2f" $name [dict get $row type] \
            [dict get $row w] [dict get $row l] [expr {[dict get $row i] * 1e6}]]
    }
    lappend lines "" "M2 and M4 equal M1 and M3; Cc = [format %.2f [expr {[dict get $d cc] * 1e12}]] pF, Rz = [format %.0f [dict get $d rz]] ohm at tt"
    lappend lines "" "Corners" ""
    lappend lines [format "%-12s %7s %7s %6s %7s %7s %7s %7s %7s %6s" corner gain_dB UGF_MHz PM p2_MHz z_MHz mir_MHz Rz_gm6 headrm stack]
    dict for {corner e} $evaluations {
        lappend lines [format "%-12s %7.1f %7.1f %6.1f %7.1f %7.1f %7.1f %7.2f %7.3f %6.3f" $corner \
            [dict get $e gain_db] [expr {[dict get $e ugf] / 1e6}] [dict get $e pm] \
            [expr {[dict get $e p2] / 1e6}] [expr {[dict get $e z] / 1e6}] \
            [expr {[dict get $e mirror_pole] / 1e6}] [dict get $e rz_gm6] \
            [dict get $e headroom] [dict get $e stack]]
    }
    lappend lines "" "Budgets" ""
    lappend lines [format "%-36s %-6s %-12s %10s %10s %10s" budget result corner worst limit margin]
    foreach row [budgets $evaluations] {
        lassign $row title sense limit scale pass corner value margin
        lappend lines [format "%-36s %-6s %-12s %10.3f %10.3f %10.3f" $title \
            [expr {$pass ? "met" : "MISSED"}] $corner [expr {$value * $scale}] \
            [expr {$limit * $scale}] [expr {$margin * $scale}]]
    }
    return [join $lines \n]
}

# The gain study: the design at each combination of the given choices, with
# its worst gain, its least phase margin and mirror-pole ratio, and its current
proc sizing::study {base grid} {
    set lines [list [format "%-56s %8s %-12s %7s %7s %7s %7s %6s" choices gain_dB at PM mirror gmId3 Idd_uA missed]]
    set names [dict keys $grid]
    set combos {{}}
    foreach name $names {
        set next {}
        foreach combo $combos {
            foreach value [dict get $grid $name] {
                lappend next [concat $combo [list $name $value]]
            }
        }
        set combos $next
    }
    foreach combo $combos {
        set choices [dict merge $base $combo]
        if {[catch {
            set d [design $choices]
            set evaluations [evaluate_all $d]
            set rows [budgets $evaluations]
            set m3 [operate nmos tt 27 [dict get $d M3 l] [dict get $d M3 w] \
                [dict get $evaluations tt_27_1v20 vgs3] 0 [dict get $d M3 i]]
            set gm_id3 [expr {[dict get $m3 gm] / [dict get $d M3 i]}]
        } message]} {
            lappend lines [format "%-56s %s" $combo "no design: $message"]
            continue
        }
        set missed 0
        foreach row $rows {
            lassign $row title sense limit scale pass corner value margin
            if {!$pass} {
                incr missed
            }
            switch -glob -- $title {
                "DC gain, dB" { set gain [list $value $corner] }
                "PM, deg" { set pm $value }
                "mirror pole*" { set ratio $value }
                "supply current*" { set idd [expr {$value * 1e6}] }
            }
        }
        set shown [lmap {name value} $combo {expr {$name eq "cc" ? "cc [expr {$value * 1e12}]p" : "$name $value"}}]
        lappend lines [format "%-56s %8.1f %-12s %7.1f %7.2f %7.1f %7.1f %6d" [join $shown] \
            [lindex $gain 0] [lindex $gain 1] $pm $ratio $gm_id3 $idd $missed]
    }
    return [join $lines \n]
}

# The gain study of doc/sizing.rst: the lengths of the pair, the mirror and
# the driver, the driver's inversion level, Cc and Rz around the design's
# choices
namespace eval sizing {
    variable study_grid {
        l_pair       {0.5 1}
        l_mirror     {1 2 4}
        l_driver     {1 2}
        gm_id_driver {8 10 13}
        cc           {1e-12 1.5e-12}
        rz_scale     {1.0 1.3}
    }
}

if {[info exists argv0] && [file tail $argv0] eq "opamp.tcl"} {
    if {[lindex $argv 0] eq "study"} {
        puts [sizing::study $sizing::choices $sizing::study_grid]
    } else {
        set d [sizing::design $sizing::choices]
        puts [sizing::report $d [sizing::evaluate_all $d]]
    }
}
