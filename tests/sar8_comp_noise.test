# The comparator's noise: the fit (benches/sar8_comp_noise_fit.py) on
# decisions that tests/cases/sar8_comp_noise/make_decisions.py draws, and the
# deck (benches/sar8_comp_noise.sp) on the offset test's behavioural
# stand-in with a known noise at its input.

source [file join [file dirname [info script]] common.tcl]

set noise_cases tests/cases/sar8_comp_noise
set noise_dir [file normalize [file join $::test_build sar8_comp_noise]]
file mkdir $noise_dir

# A decisions file from make_decisions.py with the given options, as a path
proc noise_made {name args} {
    set path [file join $::noise_dir $name.txt]
    lassign [run_command $::env(PYTHON_EXE) $::noise_cases/make_decisions.py $path {*}$args] status output
    if {$status} {
        error "make_decisions: $output"
    }
    return $path
}

# The fit on a file: {figure value ...}, or its exit status and the last line
# of its error
proc noise_fit {path} {
    lassign [run_command $::env(PYTHON_EXE) benches/sar8_comp_noise_fit.py $path] status output
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    if {$status} {
        return [list $status [lindex $lines end]]
    }
    set found {}
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend found $name $value
        }
    }
    return $found
}

# Whether a fit holds sigma and mu within three of its standard errors
proc noise_within {figures sigma mu} {
    if {![dict exists $figures noise_uv]} {
        return $figures
    }
    set found {}
    foreach {name error truth} [list noise_uv noise_error_uv $sigma noise_mu_uv noise_mu_error_uv $mu] {
        set miss [expr {abs([dict get $figures $name] - $truth)}]
        lappend found $name [expr {$miss < 3 * [dict get $figures $error] ? "within" : "off by $miss"}]
    }
    return $found
}

# A file's text with the first match of a pattern on its given line replaced
proc noise_edit {path line_number pattern replacement} {
    set lines [split [honwick::read_file $path] \n]
    set index [expr {$line_number - 1}]
    lset lines $index [regsub $pattern [lindex $lines $index] $replacement]
    write_text $path [join $lines \n]
    return $path
}

# Synthetic decisions: 7000 give standard errors of about 3 uV, and 210 (30
# at each level, as the deck makes) about 25 uV
test sar8-comp-noise-1 "the fit recovers a known sigma and mu within three standard errors" -body {
    list [noise_within [noise_fit [noise_made many --each 1000 --sigma 150 --mu -40]] 150 -40] \
        [noise_within [noise_fit [noise_made few --each 30 --sigma 250 --mu 60 --seed 2]] 250 60]
} -result {{noise_uv within noise_mu_uv within} {noise_uv within noise_mu_uv within}}

test sar8-comp-noise-2 "the fit's figures on 7000 decisions" -body {
    noise_fit [noise_made figures --each 1000 --sigma 150 --mu -40]
} -result {noise_uv 154.56 noise_error_uv 3.35 noise_mu_uv -39.21 noise_mu_error_uv 3.12 noise_decisions 7000 noise_unfired 0 noise_reset_left_uv 0.0500}

test sar8-comp-noise-3 "a missing, empty or garbled file fails" -body {
    set empty [file join $::noise_dir empty.txt]
    write_text $empty ""
    list [noise_fit [file join $::noise_dir no_such.txt]] [noise_fit $empty] \
        [noise_fit [noise_edit [noise_made garbled] 5 {^\S+} 1O0]] \
        [noise_fit [noise_edit [noise_made three_columns] 7 { \S+$} ""]] \
        [noise_fit [noise_edit [noise_made failed] 9 {^.*$} "measure failed"]]
} -match glob -result {{1 {sar8_comp_noise_fit: */no_such.txt: No such file or directory}} {1 {sar8_comp_noise_fit: */empty.txt: no decisions}} {1 {sar8_comp_noise_fit: */garbled.txt line 5: '1O0' is not a number}} {1 {sar8_comp_noise_fit: */three_columns.txt line 7: '* 1' is not an input, an outcome, fired and the reset's residue}} {1 {sar8_comp_noise_fit: */failed.txt line 9: 'measure failed' is not an input, an outcome, fired and the reset's residue}}}

test sar8-comp-noise-4 "an outcome of 2, a nan and a negative residue fail" -body {
    list [noise_fit [noise_edit [noise_made outcome] 3 { 0 1 | 1 1 } " 2 1 "]] \
        [noise_fit [noise_edit [noise_made nan] 4 {^\S+} nan]] \
        [noise_fit [noise_edit [noise_made negative] 6 {\S+$} -0.01]]
} -match glob -result {{1 {sar8_comp_noise_fit: */outcome.txt line 3: an outcome or fired of 2 1 is neither 0 nor 1}} {1 {sar8_comp_noise_fit: */nan.txt line 4: 'nan' is not a finite number}} {1 {sar8_comp_noise_fit: */negative.txt line 6: a residue of -0.01 uV is negative}}}

# Up to 1% of the decisions may have not fired, 2 of 210, and they are left
# out of the fit; 3 of 210 fail
test sar8-comp-noise-5 "two unfired decisions of 210 are left out, three fail" -body {
    set two [noise_made unfired_two]
    foreach line {11 200} {
        noise_edit $two $line { 1 (\S+)$} { 0 \1}
    }
    set three [noise_made unfired_three]
    foreach line {11 12 200} {
        noise_edit $three $line { 1 (\S+)$} { 0 \1}
    }
    set figures [noise_fit $two]
    list [dict get $figures noise_unfired] [dict get $figures noise_decisions] [noise_fit $three]
} -result {2 208 {1 {sar8_comp_noise_fit: 3 of 210 decisions had not fired when CLK rose, over 1%}}}

# A sigma of 1 uV against levels 100 uV apart separates the outcomes, and the
# likelihood then grows without end as sigma falls
test sar8-comp-noise-6 "all ones, all zeros and separated decisions fail" -body {
    list [noise_fit [noise_made ones --mu -1000]] [noise_fit [noise_made zeros --mu 1000]] \
        [noise_fit [noise_made separated --sigma 1 --mu 50]]
} -result {{1 {sar8_comp_noise_fit: all 210 decisions are ones, so there is nothing to fit}} {1 {sar8_comp_noise_fit: all 210 decisions are zeros, so there is nothing to fit}} {1 {sar8_comp_noise_fit: every input up to 0 uV gave a zero and every one from 100 uV a one, so the noise is below the levels' spacing and the fit does not converge}}}

test sar8-comp-noise-7 "inputs that are all the same fail" -body {
    set path [file join $::noise_dir same.txt]
    write_text $path "100 1 1 0\n100 0 1 0\n100 1 1 0\n"
    noise_fit $path
} -result {1 {sar8_comp_noise_fit: every decision has the input 100 uV, so sigma can't be told from mu}}

# The residue may be a tenth of the fitted sigma, 154.56 uV here, so 15.45
# uV passes and 15.46 uV fails, on the first line or on the last
test sar8-comp-noise-8 "a reset's residue just inside and just past a tenth of the noise, first or last" -body {
    set found {}
    foreach {name line value} {inside_first 1 15.45 inside_last 7000 15.45 past_first 1 15.46 past_last 7000 15.46} {
        set figures [noise_fit [noise_edit [noise_made $name --each 1000 --sigma 150 --mu -40] $line {\S+$} $value]]
        if {[dict exists $figures noise_reset_left_uv]} {
            lappend found [dict get $figures noise_reset_left_uv]
        } else {
            lappend found $figures
        }
    }
    return $found
} -match glob -result {15.4500 15.4500 {1 {sar8_comp_noise_fit: the reset left 15.46 uV of X1 - X2 and Q1 - Q2, over a tenth of the noise, 154.56 uV}} {1 {* 15.46 uV *}}}

test sar8-comp-noise-9 "without a file or SIGNOFF_DIR the fit fails, and with SIGNOFF_DIR it reads its file" -body {
    set dir [file join $::noise_dir signoff_dir]
    file mkdir $dir
    file copy -force [noise_made for_dir --each 1000 --sigma 150 --mu -40] [file join $dir noise_decisions.txt]
    lassign [run_command $::env(PYTHON_EXE) benches/sar8_comp_noise_fit.py] status output
    set ::env(SIGNOFF_DIR) $dir
    lassign [run_command $::env(PYTHON_EXE) benches/sar8_comp_noise_fit.py] read_status read_output
    unset ::env(SIGNOFF_DIR)
    list $status [lindex [split $output \n] 0] $read_status [lindex [split $read_output \n] 0]
} -result {1 {sar8_comp_noise_fit: give the decisions' file, or set SIGNOFF_DIR} 0 {noise_uv = 154.56}}

# The deck's input device against blocks/sar8/comp_sizes.tcl: its problems,
# or an empty list
proc noise_pair_problems {deck_text} {
    namespace eval ::sar8::comp {}
    source blocks/sar8/comp_sizes.tcl
    lassign $::sar8::comp::input primitive sizes
    set problems {}
    if {$primitive ne "mirror" || [dict get $sizes type] ne "p" || [dict get $sizes group] ne "named"} {
        lappend problems "the input is no named pmos mirror"
        return $problems
    }
    # A named mirror of two rows gives each device two units a row of its
    # ratio, each unit two fingers
    lassign [dict get $sizes ratio] units
    dict set sizes fingers [expr {4 * $units}]
    foreach {param key scale} {pair_w w 1e-6 pair_l l 1e-6 pair_fingers fingers 1} {
        if {![regexp -line "^\\.param $param = (\\S+?)(u?)\$" $deck_text -> value unit]} {
            lappend problems "no $param"
            continue
        }
        set deck_value [expr {$value * ($unit eq "u" ? 1e-6 : 1)}]
        set sizes_value [expr {[dict get $sizes $key] * $scale}]
        if {abs($deck_value - $sizes_value) > 1e-3 * $sizes_value} {
            lappend problems "$param is $value$unit, and the input pair's $key is [dict get $sizes $key]"
        }
    }
    if {![regexp {sg13_lv_pmos w=\{pair_w \* pair_fingers\} l=\{pair_l\} ng=\{pair_fingers\}} $deck_text]} {
        lappend problems "the replicas do not take the pair's size"
    }
    return $problems
}

test sar8-comp-noise-10 "the deck's input device is the input pair of comp_sizes.tcl" -body {
    set deck [honwick::read_file benches/sar8_comp_noise.sp]
    list [noise_pair_problems $deck] \
        [noise_pair_problems [string map {".param pair_fingers = 32" ".param pair_fingers = 31"} $deck]] \
        [noise_pair_problems [string map {".param pair_l = 0.2u" ".param pair_l = 0.21u"} $deck]]
} -result {{} {{pair_fingers is 31, and the input pair's fingers is 32}} {{pair_l is 0.21u, and the input pair's l is 0.2}}}

# The deck at tt behind the stand-in with the given .param values and deck
# parameters: the fit's figures on its decisions
proc noise_deck {name cell_params deck_params} {
    set cell [honwick::read_file tests/cases/sar8_comp_offset/stand_in.spice]
    dict for {param value} $cell_params {
        regsub -line "^\\.param $param = \\S+\$" $cell ".param $param = $value" cell
    }
    set text [honwick::read_file benches/sar8_comp_noise.sp]
    dict for {param value} $deck_params {
        regsub -line "^\\.param $param = \\S+\$" $text ".param $param = $value" text
    }
    set lines [split $text \n]
    set deck [join [concat [list [lindex $lines 0]] [kit_header] [list ".include cells.spice"] \
        [lrange $lines 1 end]] \n]
    set dir [file join $::noise_dir deck_$name]
    lassign [run_deck $dir $deck [dict create cells.spice $cell]] status output
    write_text $dir/run.log $output
    set errors [regexp -all -inline -line {^(?:Error|ERROR).*$|^.*failed!$|^.*Timestep too small.*$} $output]
    if {$status || [llength $errors]} {
        return [list deck [lindex $errors 0]]
    }
    noise_fit [file join $dir noise_decisions.txt]
}

# The stand-in takes a new value of its noise in each clock period, so each
# decision sees an independent one. 1400 decisions give standard errors of
# about 8 uV. The stand-in decides through a tanh 0.1 uV wide, so an input
# within a few tenths of a microvolt of its offset leaves it unresolved:
# about one decision in a thousand at 150 uV of noise, which the fit leaves
# out up to its 1% (a run of commit 0d51e24 had 2 of 1400).
test sar8-comp-noise-11 "the deck on a stand-in with 150 uV of noise at its input" -body {
    set figures [noise_deck known [dict create noise 150u offset 30u] [dict create decisions 1400]]
    list [noise_within $figures 150 30] [expr {[dict get $figures noise_decisions] >= 1386}]
} -result {{noise_uv within noise_mu_uv within} 1}

# The noise deck injects its currents at xdut.tail, xdut.x1 and xdut.x2.
# With CLK high the reset holds X1 and X2 near VSS through its switches, so
# 10 uA into X1 raises X1 alone.
test sar8-comp-noise-12 "a current into xdut.x1 by its hierarchical name reaches X1 of the generated cell" -body {
    set deck [join [concat [list "injection into an inner node"] [kit_header] [list \
        ".include cells.spice" \
        "vsup vdd 0 1.2" "vclk clk 0 1.2" "vinp inp 0 0.3" "vinn inn 0 0.3" \
        "xdut vdd 0 inp inn clk outp outn sar8_comp" \
        "iinj xdut.tail xdut.x1 dc 0" \
        ".control" "let x1_before = 0" "let x2_before = 0" "op" "let x1_before = v(xdut.x1)" "let x2_before = v(xdut.x2)" \
        "alter iinj dc = 10u" "op" \
        "let x1_mv = (v(xdut.x1) - x1_before) * 1000" "let x2_mv = (v(xdut.x2) - x2_before) * 1000" \
        {echo "x1_mv = $&x1_mv"} {echo "x2_mv = $&x2_mv"} ".endc" ".end"]] \n]
    set dir [file join $::noise_dir injection]
    lassign [run_deck $dir $deck [dict create cells.spice [honwick::read_file build/spice/sar8_comp.spice]]] status output
    write_text $dir/run.log $output
    if {$status || ![regexp -line {^x1_mv = (\S+)$} $output -> x1] || ![regexp -line {^x2_mv = (\S+)$} $output -> x2]} {
        return "the deck failed: $status"
    }
    list [expr {$x1 > 1 ? "X1 moved" : "X1 moved by $x1 mV"}] [expr {abs($x2) < 0.01 ? "X2 still" : "X2 moved by $x2 mV"}]
} -result {{X1 moved} {X2 still}}
