# Parameter limits of the primitives.

source [file join [file dirname [info script]] common.tcl]

set cases {
    pair {
        type    {{q "type = 'q' is not one of n, p"}  {p ok}  {7 "type = '7' is not one of n, p"}}
        w       {{0.295 "w = 0.295 um is below its limit of 0.3 um"}  {0.3 ok}
                 {20.005 "w = 20.005 um is above its limit of 20.0 um"}  {20.0 ok}
                 {1.003 "w = 1.003 um is off the 0.005 um grid"}  {wide "w must be a length in um, not 'wide'"}}
        l       {{0.125 "l = 0.125 um is below its limit of 0.13 um"}  {0.13 ok}
                 {10.005 "l = 10.005 um is above its limit of 10.0 um"}  {10.0 ok}
                 {0.5015 "l = 0.5015 um is off the 0.005 um grid"}  {long "l must be a length in um, not 'long'"}}
        fingers {{1 "fingers = 1 is below its limit of 2"}  {2 ok {rows 2}}
                 {33 "fingers = 33 is above its limit of 32"}  {32 ok}
                 {2.5 "fingers must be a whole number, not '2.5'"}  {two "fingers must be a whole number, not 'two'"}}
        rows    {{1 "rows = 1 is below its limit of 2"}  {2 ok}  {3 "rows = 3 must be even"}
                 {5 "rows = 5 is above its limit of 4"}  {4 ok {fingers 8}}
                 {1.5 "rows must be a whole number, not '1.5'"}  {one "rows must be a whole number, not 'one'"}}
        tap     {{0.295 "tap = 0.295 um is below its limit of 0.3 um"}  {0.3 ok}
                 {2.005 "tap = 2.005 um is above its limit of 2.0 um"}  {2.0 ok}
                 {0.403 "tap = 0.403 um is off the 0.005 um grid"}  {thin "tap must be a length in um, not 'thin'"}}
        width   {{1.0 "unknown parameter width"}}
    }
    mirror {
        type    {{q "type = 'q' is not one of n, p"}  {p ok}}
        w       {{0.295 "w = 0.295 um is below its limit of 0.3 um"}  {0.3 ok}
                 {20.005 "w = 20.005 um is above its limit of 20.0 um"}  {20.0 ok}}
        l       {{0.125 "l = 0.125 um is below its limit of 0.13 um"}  {0.13 ok}
                 {10.005 "l = 10.005 um is above its limit of 10.0 um"}  {10.0 ok}}
        ratio   {{{0 1} "ratio = 0 is below its limit of 1"}  {{1 1} ok}  {1 ok}
                 {{1 17} "ratio = 17 is above its limit of 16"}  {{16 1} ok}
                 {{1 1 1 1 1} "ratio must be a list of 1 to 4 whole numbers"}  {{1 2 1 2} ok}
                 {{} "ratio must be a list of 1 to 4 whole numbers"}
                 {{1 1.5} "ratio must be a list of whole numbers, not '1 1.5'"}}
        pattern {{interdigitated ok}  {spiral "pattern = 'spiral' is not one of centroid, interdigitated"}}
        group   {{named ok}  {own "group = 'own' is not one of shared, named"}}
        tap     {{0.295 "tap = 0.295 um is below its limit of 0.3 um"}  {2.0 ok}}
    }
    caparray {
        unit    {{1.535 "unit = 1.535 um is below its limit of 1.54 um"}  {1.54 ok {shared top}}
                 {3.735 "unit = 3.735 um is below its limit of 3.74 um with the bottom plate shared"}  {3.74 ok}
                 {20.005 "unit = 20.005 um is above its limit of 20.0 um"}  {20.0 ok}
                 {6.002 "unit = 6.002 um is off the 0.005 um grid"}}
        ratio   {{{1 0} "ratio = 0 is below its limit of 1"}  {{1 129} "ratio = 129 is above its limit of 128"}
                 {{128 2} ok}  {{1 1 2 4 8 16 32 64 128 1} "ratio must be a list of 1 to 9 whole numbers"}
                 {{1 1 2 4 8 16 32 64 2} ok {unit 4.0 shared top}}  {{8 1} ok}  {1 ok}
                 {{3 5 128} "ratio 3 5 128 has more than one odd count and a group of 128 units"}}
        shared  {{top ok}  {bottom ok}  {left "shared = 'left' is not one of bottom, top"}}
    }
    ring_psub {
        inside_width  {{0.995 "inside_width = 0.995 um is below its limit of 1.0 um"}  {1.0 ok}
                       {200.005 "inside_width = 200.005 um is above its limit of 200.0 um"}  {200.0 ok}
                       {5.002 "inside_width = 5.002 um is off the 0.005 um grid"}  {big "inside_width must be a length in um, not 'big'"}}
        inside_height {{0.995 "inside_height = 0.995 um is below its limit of 1.0 um"}  {1.0 ok}
                       {200.005 "inside_height = 200.005 um is above its limit of 200.0 um"}  {200.0 ok}
                       {5.002 "inside_height = 5.002 um is off the 0.005 um grid"}  {tall "inside_height must be a length in um, not 'tall'"}}
        tap           {{0.295 "tap = 0.295 um is below its limit of 0.3 um"}  {0.3 ok}
                       {2.005 "tap = 2.005 um is above its limit of 2.0 um"}  {2.0 ok}
                       {0.403 "tap = 0.403 um is off the 0.005 um grid"}  {thin "tap must be a length in um, not 'thin'"}}
        net           {{VSS ok}  {1B "net = '1B' is not a net name"}  {{a b} "net = 'a b' is not a net name"}}
    }
    ring_nwell {
        inside_width  {{0.995 "inside_width = 0.995 um is below its limit of 1.0 um"}  {1.0 ok}
                       {200.005 "inside_width = 200.005 um is above its limit of 200.0 um"}  {200.0 ok}
                       {5.002 "inside_width = 5.002 um is off the 0.005 um grid"}  {big "inside_width must be a length in um, not 'big'"}}
        inside_height {{0.995 "inside_height = 0.995 um is below its limit of 1.0 um"}  {1.0 ok}
                       {200.005 "inside_height = 200.005 um is above its limit of 200.0 um"}  {200.0 ok}
                       {5.002 "inside_height = 5.002 um is off the 0.005 um grid"}  {tall "inside_height must be a length in um, not 'tall'"}}
        tap           {{0.295 "tap = 0.295 um is below its limit of 0.3 um"}  {0.3 ok}
                       {2.005 "tap = 2.005 um is above its limit of 2.0 um"}  {2.0 ok}
                       {0.403 "tap = 0.403 um is off the 0.005 um grid"}  {thin "tap must be a length in um, not 'thin'"}}
        net           {{VDD ok}  {1B "net = '1B' is not a net name"}  {{a b} "net = 'a b' is not a net name"}}
    }
}

set serial 0
dict for {primitive table} $cases {
    foreach {param values} $table {
        foreach case $values {
            lassign $case value expected others
            set cell [format "%s_case%03d" $primitive [incr serial]]
            if {$expected eq "ok"} {
                test params-$primitive-$param-$serial "$primitive $param = $value is inside its limits" -body {
                    test_build $cell
                    set result [honwick::$primitive $cell [dict create $param $value {*}$others]]
                    list [written $cell] [llength [dict get $result bbox]]
                } -result {2 4}
            } else {
                test params-$primitive-$param-$serial "$primitive $param = '$value' is refused and nothing is written" -body {
                    set message [build_error $primitive $cell [dict create $param $value {*}$others]]
                    list [string match "*$expected*" $message] [written $cell] $message
                } -match glob -result [list 1 0 *]
            }
        }
    }
}

proc centre_refused {cell params} {
    set message [build_error pair $cell $params]
    set pattern "*fingers = [dict get $params fingers] cannot be centred in [dict get $params rows] rows*"
    list [string match $pattern $message] [written $cell]
}

proc centre_drawn {cell params} {
    test_build $cell
    honwick::pair $cell $params
    written $cell
}

test params-centre-1 "three fingers a side cannot be shared by two rows" -body {
    centre_refused pair_centre1 {fingers 3 rows 2}
} -result {1 0}

test params-centre-2 "six fingers a side do not split into four rows" -body {
    centre_refused pair_centre2 {fingers 6 rows 4}
} -result {1 0}

test params-centre-3 "two fingers a side do not fill four rows" -body {
    centre_refused pair_centre3 {fingers 2 rows 4}
} -result {1 0}

test params-centre-4 "eight fingers a side in four rows can be centred" -body {
    centre_drawn pair_centre4 {fingers 8 rows 4}
} -result 2

test params-centre-5 "six fingers a side in two rows can be centred" -body {
    centre_drawn pair_centre5 {fingers 6 rows 2}
} -result 2

test params-centre-6 "twelve fingers a side in four rows can be centred" -body {
    centre_drawn pair_centre6 {fingers 12 rows 4}
} -result 2

test params-kit-1 "a kit other than ihp-sg13g2 is refused" -body {
    catch {honwick::check_kit nokit} message
    set message
} -result "kit nokit is not supported: the generators hold the rules of ihp-sg13g2 only"

test params-kit-2 "the kit the rules were taken from is accepted" -body {
    honwick::check_kit ihp-sg13g2
} -result ""

test params-cell-1 "a cell drawn twice in one run is refused" -body {
    test_build pair_twice
    honwick::pair pair_twice {}
    catch {honwick::pair pair_twice {}} message
    set message
} -result "cell pair_twice is drawn twice in one run"

test params-cell-2 "a cell name with capitals is refused" -body {
    catch {honwick::ring_psub Ring_Bad {}} message
    set message
} -result "cell name 'Ring_Bad' must be lower case letters, digits and underscores"
