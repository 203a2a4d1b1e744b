# The check of the op-amp's Verilog-A model against its extracted netlist
# (views/check_model.tcl), on the cases in tests/cases/check_model and on
# the extracted netlist's figures in tests/fixtures/check_model.

source [file join [file dirname [info script]] common.tcl]
source views/check_model.tcl

set check_cases tests/cases/check_model
set check_fixture tests/fixtures/check_model
set check_dir [file normalize [file join $::test_build check_model]]
file mkdir $check_dir

# Exit status and output lines of the check in one mode
proc check_lines {args} {
    lassign [run_command tclsh views/check_model.tcl {*}$args] status output
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $status [string map [list $::check_dir DIR] $lines]
}

# A copy of a CSV case with its data lines in reverse order
proc check_reversed {name path} {
    set lines [split [string trimright [honwick::read_file $path] \n] \n]
    set out [file join $::check_dir $name]
    write_text $out [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n
    return $out
}

# A copy of a CSV of corner, figure and value with the given
# {corner figure value} changes
proc check_changed {name path changes} {
    set text [honwick::read_file $path]
    foreach {corner figure value} $changes {
        if {[regsub -line "^$corner,[string map {. \\.} $figure],.*\$" $text "$corner,$figure,$value" text] != 1} {
            error "$path holds no $figure at $corner"
        }
    }
    set out [file join $::check_dir $name]
    write_text $out $text
    return $out
}

# The verdict of a comparison of two CSVs, with the figures that are outside
proc check_verdict {reference model args} {
    lassign [check_lines compare {*}$args $reference $model] status lines
    set outside {}
    foreach line $lines {
        if {[regexp {^\s+(\S+)\s.*\s(OUTSIDE.*)$} $line -> figure verdict]} {
            lappend outside $figure $verdict
        }
    }
    list $status [lindex $lines end] $outside
}

# Corners

# The picks of a values file with its lines as they are and reversed, each
# with the configuration's corners tt, a, b, c and with them reversed
proc check_picks {name} {
    set values $::check_cases/$name.csv
    set reversed [check_reversed ${name}_reversed.csv $values]
    set picks {}
    foreach path [list $values $reversed] {
        foreach config {config.toml config_reversed.toml} {
            lappend picks [check_lines corners -values $path -config $::check_cases/$config]
        }
    }
    return $picks
}

# The least gain is at c, the configuration's last corner or its first, and
# on the file's first line or its last
test check_model-corners-1 "tt, the least gain and the least phase margin, with the least first or last" -body {
    check_picks values
} -result {{0 {{tt c a}}} {0 {{tt c a}}} {0 {{tt c a}}} {0 {{tt c a}}}}

# b and c tie on gain and a and c on phase margin. config.toml's corners are
# tt, a and b from its included file, then c, and the reversed file's c, b,
# a and tt, so the ties go to b and a there and to c here.
test check_model-corners-2 "a tie goes to the corner that the configuration names first" -body {
    set values $check_cases/values_tie.csv
    set reversed [check_reversed values_tie_reversed.csv $values]
    list [check_lines corners -values $values -config $check_cases/config.toml] \
        [check_lines corners -values $reversed -config $check_cases/config.toml] \
        [check_lines corners -values $values -config $check_cases/config_reversed.toml]
} -result {{0 {{tt b a}}} {0 {{tt b a}}} {0 {{tt c}}}}

# The least gain is at tt and the least phase margin at c, each at either
# end of the corners and of the file
test check_model-corners-3 "tt with the least gain is run once, with the least first or last" -body {
    check_picks values_typical
} -result {{0 {{tt c}}} {0 {{tt c}}} {0 {{tt c}}} {0 {{tt c}}}}

# ff_wcs_1v08_hot, signoff/miller_opamp.toml's own, ties ff_1v08_hot of the
# included limits file on gain today
test check_model-corners-4 "the included file's corners come before the configuration's own" -body {
    set names [dict keys [check_model::config_corners signoff/miller_opamp.toml]]
    list [lindex $names 0] [lindex $names end] [expr {[lsearch $names ff_1v08_hot] < [lsearch $names ff_wcs_1v08_hot]}]
} -result {tt ff_wcs_1v08_hot 1}

test check_model-corners-5 "a corner without a value, a garbled value and an unknown corner fail" -body {
    set text [honwick::read_file $check_cases/values.csv]
    write_text $check_dir/values_gap.csv [regsub -line {^pm,c,.*\n} $text ""]
    write_text $check_dir/values_garbled.csv [regsub -line {^gain,a,61.3,} $text "gain,a,6O.3,"]
    write_text $check_dir/values_unknown.csv "${text}gain,d,59,dB,layout\n"
    lmap name {gap garbled unknown} {
        check_lines corners -values $check_dir/values_$name.csv -config $check_cases/config.toml
    }
} -result {{1 {{check_model: DIR/values_gap.csv holds no pm at c}}} {1 {{check_model: DIR/values_garbled.csv line 4: gain '6O.3' at a is no number}}} {1 {{check_model: DIR/values_unknown.csv line 14: gain at 'd', which is no corner of the configuration}}}}

# Limits

# Each figure at corner a of the reference, changed to the value of
# edges.csv just inside its limit and to the one just past it
test check_model-limits-1 "a difference just inside each limit passes and one just past it fails" -body {
    set results {}
    foreach entry [lrange [split [string trim [honwick::read_file $check_cases/edges.csv]] \n] 1 end] {
        lassign [split $entry ,] figure inside past
        set reference $check_cases/reference.csv
        lappend results $figure \
            [check_verdict $reference [check_changed inside.csv $reference [list a $figure $inside]]] \
            [check_verdict $reference [check_changed past.csv $reference [list a $figure $past]]]
    }
    set results
} -result {ac.gain_db {0 {MODEL CHECK PASS} {}} {1 {MODEL CHECK FAIL: 1 of 18 figures outside} {ac.gain_db OUTSIDE}} ac.ugf_mhz {0 {MODEL CHECK PASS} {}} {1 {MODEL CHECK FAIL: 1 of 18 figures outside} {ac.ugf_mhz OUTSIDE}} ac.pm_deg {0 {MODEL CHECK PASS} {}} {1 {MODEL CHECK FAIL: 1 of 18 figures outside} {ac.pm_deg OUTSIDE}} loop.gain_db {0 {MODEL CHECK PASS} {}} {1 {MODEL CHECK FAIL: 1 of 18 figures outside} {loop.gain_db OUTSIDE}} loop.ugf_mhz {0 {MODEL CHECK PASS} {}} {1 {MODEL CHECK FAIL: 1 of 18 figures outside} {loop.ugf_mhz OUTSIDE}} loop.pm_deg {0 {MODEL CHECK PASS} {}} {1 {MODEL CHECK FAIL: 1 of 18 figures outside} {loop.pm_deg OUTSIDE}} offset.vos_mv {0 {MODEL CHECK PASS} {}} {1 {MODEL CHECK FAIL: 1 of 18 figures outside} {offset.vos_mv OUTSIDE}} step.slew_rise_vpus {0 {MODEL CHECK PASS} {}} {1 {MODEL CHECK FAIL: 1 of 18 figures outside} {step.slew_rise_vpus OUTSIDE}} step.slew_fall_vpus {0 {MODEL CHECK PASS} {}} {1 {MODEL CHECK FAIL: 1 of 18 figures outside} {step.slew_fall_vpus OUTSIDE}}}

test check_model-limits-2 "an offset of the other sign fails inside 0.2 mV, and a zero takes no sign" -body {
    set reference [check_changed small.csv $check_cases/reference.csv {a offset.vos_mv 0.05}]
    list [check_verdict $reference [check_changed flipped.csv $reference {a offset.vos_mv -0.05}]] \
        [check_verdict $reference [check_changed zero.csv $reference {a offset.vos_mv 0}]] \
        [check_verdict $reference [check_changed same.csv $reference {a offset.vos_mv 0.2}]]
} -result {{1 {MODEL CHECK FAIL: 1 of 18 figures outside} {offset.vos_mv {OUTSIDE, sign}}} {1 {MODEL CHECK FAIL: 1 of 18 figures outside} {offset.vos_mv {OUTSIDE, sign}}} {0 {MODEL CHECK PASS} {}}}

test check_model-limits-3 "every figure is judged at every corner and counted" -body {
    set reference $check_cases/reference.csv
    check_verdict $reference [check_changed all.csv $reference {
        tt ac.gain_db 59 tt ac.ugf_mhz 22 tt ac.pm_deg 64 tt loop.gain_db 61 tt loop.ugf_mhz 18
        a loop.pm_deg 56 a offset.vos_mv -0.5 a step.slew_rise_vpus 12 a step.slew_fall_vpus 17}]
} -result {1 {MODEL CHECK FAIL: 9 of 18 figures outside} {ac.gain_db OUTSIDE ac.ugf_mhz OUTSIDE ac.pm_deg OUTSIDE loop.gain_db OUTSIDE loop.ugf_mhz OUTSIDE loop.pm_deg OUTSIDE offset.vos_mv OUTSIDE step.slew_rise_vpus OUTSIDE step.slew_fall_vpus OUTSIDE}}

# The largest difference

# The largest differences of the phase margin and the UGF, as printed
proc check_largest {reference model} {
    lassign [check_lines compare $reference $model] status lines
    lmap line [lsearch -all -inline -regexp $lines {^\s+(ac\.pm_deg|ac\.ugf_mhz)\s.* at }] {
        regsub -all {\s+} [string trim $line] " "
    }
}

# The phase margin is 1 deg high at tt and 2 deg low at a, the UGF 1 % high
# at tt and 2 % low at a; both files are also read with their lines reversed
test check_model-largest-1 "the largest difference is found with its corner first or last" -body {
    set reference $check_cases/reference.csv
    set model [check_changed largest.csv $reference {tt ac.pm_deg 61 a ac.pm_deg 58 tt ac.ugf_mhz 20.2 a ac.ugf_mhz 19.6}]
    list [check_largest $reference $model] \
        [check_largest [check_reversed reference_reversed.csv $reference] [check_reversed largest_reversed.csv $model]]
} -result {{{ac.ugf_mhz -2 % at a 40 % of 5 %} {ac.pm_deg -2 deg at a 67 % of 3 deg}} {{ac.ugf_mhz -2 % at a 40 % of 5 %} {ac.pm_deg -2 deg at a 67 % of 3 deg}}}

# The same with tt and a swapped
test check_model-largest-2 "the largest difference at tt is found with tt first or last" -body {
    set reference $check_cases/reference.csv
    set model [check_changed largest_tt.csv $reference {tt ac.pm_deg 58 a ac.pm_deg 61 tt ac.ugf_mhz 19.6 a ac.ugf_mhz 20.2}]
    list [check_largest $reference $model] \
        [check_largest [check_reversed reference_reversed.csv $reference] [check_reversed largest_tt_reversed.csv $model]]
} -result {{{ac.ugf_mhz -2 % at tt 40 % of 5 %} {ac.pm_deg -2 deg at tt 67 % of 3 deg}} {{ac.ugf_mhz -2 % at tt 40 % of 5 %} {ac.pm_deg -2 deg at tt 67 % of 3 deg}}}

# The mismatch sample

# sample.csv holds 1.5 mV at tt and 1.2 mV at a
proc check_sample_verdict {model {sample ""}} {
    if {$sample eq ""} {
        set sample $::check_cases/sample.csv
    }
    set reference $::check_cases/reference.csv
    check_verdict $reference $reference -sample 7 -sample_offsets $sample -sample_model $model
}

test check_model-sample-1 "the model's offset at tt just inside 0.2 mV of the sample's passes, just past fails" -body {
    set sample $check_cases/sample.csv
    list [check_sample_verdict [check_changed inside.csv $sample {tt offset.vos_mv 1.69}]] \
        [check_sample_verdict [check_changed past.csv $sample {tt offset.vos_mv 1.29}]]
} -result {{0 {MODEL CHECK PASS} {}} {1 {MODEL CHECK FAIL: 1 of 21 figures outside} {tt OUTSIDE}}}

test check_model-sample-2 "the model's offset of the other sign at another corner fails" -body {
    check_sample_verdict [check_changed flipped.csv $check_cases/sample.csv {a offset.vos_mv -0.01}]
} -result {1 {MODEL CHECK FAIL: 1 of 21 figures outside} {a OUTSIDE}}

test check_model-sample-3 "a sample whose offset at tt is not over 1 mV fails, either sign" -body {
    set small [check_changed small.csv $check_cases/sample.csv {tt offset.vos_mv 1}]
    set negative [check_changed negative.csv $check_cases/sample.csv {tt offset.vos_mv -1.5 a offset.vos_mv -1.2}]
    list [check_sample_verdict $small $small] [check_sample_verdict $negative $negative]
} -result {{1 {MODEL CHECK FAIL: 1 of 21 figures outside} {size OUTSIDE}} {0 {MODEL CHECK PASS} {}}}

test check_model-sample-4 "a sample's file without a corner of the run fails" -body {
    write_text $check_dir/sample_short.csv "corner,figure,value\ntt,offset.vos_mv,1.5\n"
    lindex [check_sample_verdict $check_cases/sample.csv $check_dir/sample_short.csv] 1
} -result {MODEL CHECK FAIL: DIR/sample_short.csv holds the corners tt, not tt, a}

# Garbled figures

test check_model-garbled-1 "a garbled value, a nan, a figure given twice and one missing fail the comparison" -body {
    set reference $check_cases/reference.csv
    set gap [file join $check_dir gap.csv]
    write_text $gap [regsub -line {^a,step\.slew_fall_vpus,.*\n} [honwick::read_file $reference] ""]
    set twice [file join $check_dir twice.csv]
    write_text $twice "[honwick::read_file $reference]a,ac.pm_deg,60\n"
    list [lindex [check_verdict $reference [check_changed garbled.csv $reference {tt ac.gain_db 6O.1}]] 1] \
        [lindex [check_verdict $reference [check_changed nan.csv $reference {a ac.pm_deg nan}]] 1] \
        [lindex [check_verdict $reference $twice] 1] \
        [lindex [check_verdict $gap $reference] 1] \
        [lindex [check_verdict $reference $check_dir/missing.csv] 1]
} -result {{MODEL CHECK FAIL: DIR/garbled.csv line 2: ac.gain_db '6O.1' at tt is no number} {MODEL CHECK FAIL: DIR/nan.csv line 13: ac.pm_deg 'nan' at a is no number} {MODEL CHECK FAIL: DIR/twice.csv line 20: ac.pm_deg at a is given twice} {MODEL CHECK FAIL: DIR/gap.csv holds no step.slew_fall_vpus at a} {MODEL CHECK FAIL: there is no file DIR/missing.csv}}

test check_model-garbled-2 "a model's file with a corner fewer fails" -body {
    set reference $check_cases/reference.csv
    set short [file join $check_dir short.csv]
    write_text $short [regsub -all -line {^a,.*\n} [honwick::read_file $reference] ""]
    lindex [check_verdict $reference $short] 1
} -result {MODEL CHECK FAIL: DIR/short.csv holds the corners tt, tests/cases/check_model/reference.csv tt, a}

# Bench logs, read as the run mode reads them
test check_model-logs-1 "a good log gives its figures" -body {
    check_model::read_log [honwick::read_file $check_cases/logs/ac_good/run.log] {gain_db ugf_mhz pm_deg}
} -result {{gain_db 63.2135 ugf_mhz 32.1301 pm_deg 62.9851} {}}

test check_model-logs-2 "a missing, garbled, nan or doubled figure, an error and a cut log fail" -body {
    lmap name {missing garbled nan twice aborted cut failed_measure} {
        list $name {*}[check_model::read_log [honwick::read_file $check_cases/logs/ac_$name/run.log] \
            {gain_db ugf_mhz pm_deg}]
    }
} -result {{missing {} {{no line 'pm_deg = number'}}} {garbled {} {{gain_db '6O.1' is no number}}} {nan {} {{pm_deg 'nan' is no number}}} {twice {} {{ugf_mhz is printed twice}}} {aborted {} {{ngspice error: ac simulation(s) aborted}}} {cut {} {{no line 'gain_db = number'} {no line 'ugf_mhz = number'} {no line 'pm_deg = number'}}} {failed_measure {} {{ngspice error: Error: RHS "ugf / 1e6" invalid} {ngspice error: Error: RHS "180 + phase_ugf" invalid} {ngspice error: Error: &ugf_mhz: no such variable.} {ugf_mhz '' is no number} {ngspice error: Error: &pm_deg: no such variable.} {pm_deg '' is no number}}}}

# Runs through tests/cases/check_model/fake/ngspice, which prints a log case
# and exits with a given status: {status lines csv_written}
proc check_fake_run {name log {status 0}} {
    set csv [file join $::check_dir fake_$name.csv]
    write_text $csv "left from an earlier run\n"
    set fake [file normalize $::check_cases/fake]
    set netlist [file join $::check_dir fake.spice]
    write_text $netlist "* the fake ngspice reads no netlist\n"
    lassign [run_command env PATH=$fake:$::env(PATH) CHECK_MODEL_LOG=[file normalize $::check_cases/logs/$log] \
        CHECK_MODEL_STATUS=$status tclsh views/check_model.tcl run -netlist $netlist \
        -benches ac -out [file join $::check_dir fake_$name] $csv] code output
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $code [string map [list $::check_dir DIR] [lrange $lines end-1 end]] [file exists $csv]
}

test check_model-runs-1 "a run whose log is good writes its figures" -body {
    list [check_fake_run good ac_good/run.log] [honwick::read_file [file join $check_dir fake_good.csv]]
} -result {{0 {{ac at tt: gain_db 63.2135, ugf_mhz 32.1301, pm_deg 62.9851}} 1} {corner,figure,value
tt,ac.gain_db,63.2135
tt,ac.ugf_mhz,32.1301
tt,ac.pm_deg,62.9851
}}

test check_model-runs-2 "a crashed ngspice, a garbled figure and a time-out leave no figures" -body {
    list [check_fake_run crashed ac_good/run.log 139] [check_fake_run garbled ac_garbled/run.log] [check_fake_run timeout ac_good/run.log 124]
} -result {{1 {{check_model: 1 of 1 runs failed} {ac at tt (DIR/fake_crashed/ac/tt/run.log): ngspice exited with status 139}} 0} {1 {{check_model: 1 of 1 runs failed} {ac at tt (DIR/fake_garbled/ac/tt/run.log): gain_db '6O.1' is no number}} 0} {1 {{check_model: 1 of 1 runs failed} {ac at tt (DIR/fake_timeout/ac/tt/run.log): ngspice took over 10 minutes}} 0}}

test check_model-runs-3 "a netlist without the op-amp fails in ngspice itself" -body {
    set netlist [file join $check_dir empty.spice]
    write_text $netlist "* no op-amp here\n"
    lassign [check_lines run -netlist $netlist -benches offset -out [file join $check_dir empty] \
        [file join $check_dir empty.csv]] status lines
    list $status [regexp {offset at tt \(DIR/empty/offset/tt/run.log\): ngspice exited with status 1; ngspice error: Error: unknown subckt} $lines] \
        [file exists [file join $check_dir empty.csv]]
} -result {1 1 0}

# The whole check on a signoff folder of values alone, through the fake
# ngspice: the exit status and the last two lines
proc check_whole {name signoff args} {
    set fake [file normalize $::check_cases/fake]
    lassign [run_command env PATH=$fake:$::env(PATH) CHECK_MODEL_LOG=[file normalize $::check_cases/logs/ac_good/run.log] \
        CHECK_MODEL_STATUS=139 tclsh views/check_model.tcl check -signoff $signoff \
        -out [file join $::check_dir $name] {*}$args] status output
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $status [string map [list $::check_dir DIR] [lrange $lines end-1 end]]
}

test check_model-check-1 "the whole check fails on a missing report and on crashed runs, the verdict last" -body {
    set signoff [file join $check_dir signoff]
    file mkdir [file join $signoff spec]
    set rows {row,where,value,unit,netlist}
    set gain 60
    foreach corner [dict keys [check_model::config_corners signoff/miller_opamp.toml]] {
        lappend rows "gain,$corner,[incr gain],dB,layout" "pm,$corner,[expr {120 - $gain}],deg,layout"
    }
    write_text [file join $signoff spec values.csv] [join $rows \n]\n
    set missing [check_whole missing $signoff]
    write_text [file join $signoff report.json] "{}\n"
    write_text [file join $check_dir whole.spice] "* the fake ngspice reads no netlist\n"
    write_text [file join $check_dir whole.osdi] ""
    list $missing [check_whole crashed $signoff -extracted [file join $check_dir whole.spice] \
        -osdi [file join $check_dir whole.osdi]]
} -result {{1 {{MODEL CHECK FAIL: there is no file DIR/signoff/report.json}}} {1 {{step at ff_wcs_1v08_hot (DIR/crashed/extracted/step/ff_wcs_1v08_hot/run.log): ngspice exited with status 139; no line 'slew_rise_vpus = number'; no line 'slew_fall_vpus = number'} {MODEL CHECK FAIL: 8 of 8 runs failed}}}}

# Decks

# ac_tt.sp and ac_ff_1v32_cold.sp are the decks of signoff's ac runs in the
# same signoff run, copied whole, with the kit under /opt/pdk. signoff writes
# the models, the seed, the temperature and vdd before the netlist, as the
# check does.
proc check_signoff_header {path} {
    set lines [split [honwick::read_file $path] \n]
    set end [lsearch -exact $lines ".include cells.spice"]
    lmap line [lrange $lines 1 $end-1] {string map {/opt/pdk/ PDK_ROOT/} [string trim $line]}
}

test check_model-decks-1 "the deck's header at a corner is signoff's" -body {
    set corners [check_model::config_corners signoff/miller_opamp.toml]
    lmap name {tt ff_1v32_cold} {
        set header [string map [list $::env(PDK_ROOT)/ PDK_ROOT/] [check_model::header [dict get $corners $name]]]
        expr {$header eq [check_signoff_header $check_fixture/ac_$name.sp]}
    }
} -result {1 1}

test check_model-decks-2 "the deck holds the bench after its title, on cells.spice" -body {
    set corner [dict get [check_model::config_corners signoff/miller_opamp.toml] ff_1v32_cold]
    set lines [split [check_model::deck benches/ac.sp ac $corner] \n]
    set bench [split [honwick::read_file benches/ac.sp] \n]
    list [lindex $lines 0] [lindex $lines 11] [expr {[lrange $lines 12 end] eq [lrange $bench 1 end]}]
} -result {{* ac at ff_1v32_cold: ff, 1.32 V, -40 C, cap bcs} {.include cells.spice} 1}

# The model against the extracted netlist's figures

# extracted.csv and sample_16.csv are the check's own files from
# `make check-model` after `signoff run signoff/miller_opamp.toml` on commit
# 20950a1, with the model and its cards of the commit that follows it, each
# copied whole
set check_sample 16

# A copy of views/veriloga in a fresh test folder, with a patch of
# tests/cases/check_model applied, and the model compiled by openvaf into
# that folder: {folder osdi}
proc check_model_copy {name {patch ""}} {
    set dir [test_build $name]
    file mkdir [file join $dir views]
    file copy views/veriloga [file join $dir views veriloga]
    if {$patch ne ""} {
        apply_test_patch $dir [file join $::check_cases $patch] views/veriloga
    }
    if {[auto_execok openvaf] eq ""} {
        error "openvaf is not installed, so the model can't be compiled"
    }
    set osdi [file join $dir miller_opamp.osdi]
    lassign [run_command openvaf [file join $dir views veriloga miller_opamp.va] -o $osdi] status output
    if {$status || ![file isfile $osdi]} {
        error "openvaf failed on the model: $output"
    }
    list [file join $dir views veriloga] $osdi
}

# The tt card of a copy with the sample's offset as its vos, as the
# offset option of views/fit_model.tcl writes it
proc check_sample_card {veriloga offset} {
    set text [honwick::read_file [file join $veriloga miller_opamp_tt.spice]]
    if {[regsub -line {^\+ vos=\S+$} $text "+ vos=[expr {$offset * 1e-3}]" text] != 1} {
        error "the tt card of $veriloga sets no vos"
    }
    set path [file join [file dirname $veriloga] sample.spice]
    write_text $path $text
    return $path
}

# Run the benches on a copy of the model at the fixture's corners and the
# offset bench on its sample card, then compare with the fixture: the exit
# status, the verdict and the figures outside
proc check_model_verdict {name {patch ""}} {
    lassign [check_model_copy $name $patch] veriloga osdi
    set dir [file dirname $veriloga]
    lassign [check_model::read_figures $::check_fixture/extracted.csv] corners
    lassign [check_lines run -netlist [file join $veriloga "miller_opamp_{corner}.spice"] -osdi $osdi \
        -corners $corners -out [file join $dir runs] [file join $dir model.csv]] status lines
    if {$status} {
        error "the model's runs failed: [join $lines \n]"
    }

    set offsets $::check_fixture/sample_$::check_sample.csv
    lassign [check_model::read_figures $offsets offset.vos_mv] - observed
    set card [check_sample_card $veriloga [dict get $observed tt offset.vos_mv]]
    lassign [check_lines run -netlist $card -osdi $osdi -corners $corners -benches offset \
        -out [file join $dir sample] [file join $dir sample.csv]] status lines
    if {$status} {
        error "the sample's runs failed: [join $lines \n]"
    }
    check_verdict $::check_fixture/extracted.csv [file join $dir model.csv] -sample $::check_sample \
        -sample_offsets $offsets -sample_model [file join $dir sample.csv]
}

test check_model-model-1 "the model passes against the extracted netlist's figures" -body {
    check_model_verdict model
} -result {0 {MODEL CHECK PASS} {}}

# The exit status, the verdict and the figures outside, each named once
proc check_model_failures {name patch} {
    lassign [check_model_verdict $name $patch] status verdict outside
    list $status $verdict [lsort -unique [lmap {figure verdict} $outside {set figure}]]
}

# The offset is outside at each corner, and the sample's at tt and by its
# sign at the other two
test check_model-model-2 "the model with its offset's sign flipped fails" -body {
    check_model_failures offset_sign offset_sign.patch
} -result {1 {MODEL CHECK FAIL: 6 of 31 figures outside} {ff_1v08_hot ff_1v32_cold offset.vos_mv tt}}

test check_model-model-3 "the model with its second pole at twice its frequency fails on the phase margins" -body {
    lassign [check_model_failures second_pole second_pole.patch] status verdict outside
    list $status [string match "MODEL CHECK FAIL: * of 31 figures outside" $verdict] \
        [expr {"ac.pm_deg" in $outside}] [expr {"loop.pm_deg" in $outside}] \
        [lsearch -all -inline -not -regexp $outside {^(ac|loop)\.(pm_deg|ugf_mhz)$}]
} -result {1 1 1 1 {}}
