package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [temporaryDirectory] mc_scratch]
file delete -force $scratch
file mkdir $scratch

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# a run folder of seeds, each with its header and log as make mc writes them; dic_pct is 0.1 a seed unless given
proc make_runs {name seeds {dics {}}} {
    set runs [file join $::scratch $name]
    file delete -force $runs
    set index 0
    foreach seed $seeds {
        set dic [lindex $dics $index]
        incr index
        if {$dic eq ""} {
            set dic [format %.5f [expr {0.1 * $seed}]]
        }
        write_scratch $name/seed$seed/header.spice "* tt seed $seed\n.option seed=$seed\n.temp 27\n"
        write_scratch $name/seed$seed/command.log "ia_ma = 7.5\nib_ma = 7.4\ndic_pct = $dic\n"
    }
    return $runs
}

# the bench's figure
test mc-1.1 "dic_pct is 100 (Ia - Ib) over the halves' mean, with Ia above Ib" -body {
    near [::rumble::mc::dic_pct 7.6 7.4] 2.6666666667 1e-9
} -result ok

test mc-1.2 "the same with Ia below Ib changes sign" -body {
    near [::rumble::mc::dic_pct 7.4 7.6] -2.6666666667 1e-9
} -result ok

test mc-1.3 "a current that is not positive fails with its name" -body {
    ::rumble::mc::dic_pct 7.5 0
} -returnCodes error -result {ib_ma 0 is not a positive current}

test mc-1.4 "a garbled current fails with its name" -body {
    ::rumble::mc::dic_pct 7.5x 7.5
} -returnCodes error -result {ia_ma 7.5x is not a positive current}

test mc-1.5 "the bench prints name = number lines" -body {
    ::rumble::mc::figure_lines 7.6 7.4
} -result {{ia_ma = 7.600000} {ib_ma = 7.400000} {dic_pct = 2.66667}}

# the statistic of the report
test mc-2.1 "mean, sigma (n - 1) and mean -/+ 3 sigma of a hand set" -body {
    # mean 0.5, squares 2.25 0 2.25 0, so sigma = sqrt(4.5 / 3)
    set stats [::rumble::mc::summary {-1.0 0.5 2.0 0.5}]
    list [dict get $stats count] [near [dict get $stats mean_pct] 0.5 1e-12] \
        [near [dict get $stats sigma_pct] 1.2247448714 1e-9] \
        [near [dict get $stats low_pct] -3.1742346142 1e-9] [near [dict get $stats high_pct] 4.1742346142 1e-9]
} -result {4 ok ok ok ok}

test mc-2.2 "one sample gives no sigma" -body {
    ::rumble::mc::summary {1.0}
} -returnCodes error -result {1 samples, and sigma needs two or more}

test mc-2.3 "a mean that rounds to zero prints without a sign, others as they round" -body {
    list [::rumble::mc::pct -0.0000686] [::rumble::mc::pct 0.0004] [::rumble::mc::pct -0.0006] [::rumble::mc::pct 1.2804]
} -result {0.000 0.000 -0.001 1.280}

# the runs
test mc-3.1 "the seeds of a range are read from the runs' logs, by each header's seed" -body {
    set runs [make_runs good {1 2 3 4}]
    set figures [::rumble::mc::seed_figures $runs 2 3]
    list [dict keys $figures] [lmap seed [dict keys $figures] {dict get $figures $seed dic_pct}]
} -result {{2 3 4} {0.20000 0.30000 0.40000}}

test mc-3.2 "a missing run log fails with its path" -body {
    set runs [make_runs nolog {1 2 3}]
    file delete [file join $runs seed2 command.log]
    ::rumble::mc::seed_figures $runs 1 3
} -returnCodes error -match glob -result {run log */nolog/seed2/command.log is missing}

test mc-3.3 "a garbled value fails with its log" -body {
    set runs [make_runs garbled {1 2 3} {0.1 0.2x 0.3}]
    ::rumble::mc::seed_figures $runs 1 3
} -returnCodes error -match glob -result {*/garbled/seed2/command.log: dic_pct = 0.2x is not a number}

test mc-3.4 "a log without the figure fails with its log" -body {
    set runs [make_runs short {1 2}]
    write_scratch short/seed2/command.log "ia_ma = 7.5\nib_ma = 7.4\n"
    ::rumble::mc::seed_figures $runs 1 2
} -returnCodes error -match glob -result {*/short/seed2/command.log: no value printed for dic_pct}

test mc-3.5 "a missing seed fails with the runs' folder" -body {
    set runs [make_runs gap {1 2 4 5}]
    ::rumble::mc::seed_figures $runs 1 5
} -returnCodes error -match glob -result {*/gap: no run of seed 3}

test mc-3.6 "a seed range outside the runs fails" -body {
    set runs [make_runs range {1 2 3 4}]
    ::rumble::mc::seed_figures $runs 3 5
} -returnCodes error -match glob -result {seeds 3 to 7 lie outside the runs in */range, which hold seeds 1 to 4}

test mc-3.7 "a seed run twice fails with both folders" -body {
    set runs [make_runs twice {1 2}]
    write_scratch twice/again/header.spice ".option seed=2\n"
    ::rumble::mc::seed_figures $runs 1 2
} -returnCodes error -match glob -result {*/twice: seed 2 is run twice, in * and *}

test mc-3.8 "a header without its seed line fails with its path" -body {
    set runs [make_runs noseed {1}]
    write_scratch noseed/seed1/header.spice "* tt seed 1\n.temp 27\n"
    ::rumble::mc::seed_figures $runs 1 1
} -returnCodes error -match glob -result {*/noseed/seed1/header.spice: not one .option seed line}

test mc-3.9 "a missing run folder fails with its path" -body {
    ::rumble::mc::seed_figures [file join $scratch none] 1 2
} -returnCodes error -match glob -result {run folder */none is missing}

# the header and netlist that make mc gives the bench
test mc-4.1 "the header holds the tt corner's mismatch sections, the seed, temperature and supplies" -body {
    split [string trim [::rumble::mc::header_text [::rumble::mc::tt_corner] 17 models]] \n
} -result {{* tt seed 17} {.lib models/cornerMOSlv.lib mos_tt_mismatch} {.lib models/cornerMOShv.lib mos_tt_mismatch} {.lib models/cornerRES.lib res_typ_mismatch} {.lib models/cornerCAP.lib cap_typ_mismatch} {.lib models/cornerHBT.lib hbt_typ_mismatch} {.lib models/cornerDIO.lib dio_tt} {.include models/sg13g2_bondpad.lib} {.option seed=17} {.temp 27} {.param vdd=1.2} {.param vcc=2.5}}

test mc-4.2 "the header's seed is what the report reads back" -body {
    ::rumble::mc::read_seed [write_scratch header/header.spice [::rumble::mc::header_text [::rumble::mc::tt_corner] 17 models]]
} -result 17

test mc-4.3 "the committed cells make one hierarchical netlist that flattens to the top cell" -body {
    set text [::rumble::mc::cells_text [file join $root cells] $::rumble::mc::cells]
    set flat [::rumble::leads::flatten [::rumble::leads::parse $text cells] cascode135 cells]
    list [dict get $flat ports] [expr {[llength [lsearch -all -glob [lmap item [dict get $flat elements] {lindex $item 0}] xcore_xce_*]] > 0}]
} -result {{inp inn outp outn vcc vdd gnd sub} 1}

test mc-4.4 "a missing cell fails with its path" -body {
    ::rumble::mc::cells_text [file join $root cells] {hbt_unit nocell}
} -returnCodes error -match glob -result {cell netlist */cells/nocell.spice is missing}

# signoff's own figures
set signoff_values [join {
    row,where,value,unit,netlist
    "mismatch_sigma,\"tt, sigma of 40 samples\",1.25,%,schematic"
    "mismatch,\"tt, 3sigma of 40 samples\",-3.65,%,schematic"
    "mismatch,\"tt, 3sigma of 40 samples\",3.85,%,schematic"
} \n]

test mc-5.1 "signoff's sigma and 3 sigma bounds are read from its values.csv" -body {
    set figures [::rumble::mc::read_signoff [write_scratch signoff/values.csv $signoff_values\n]]
    lmap name {count sigma_pct low_pct high_pct} {dict get $figures $name}
} -result {40 1.25 -3.65 3.85}

test mc-5.2 "a values.csv without the sigma row fails" -body {
    ::rumble::mc::read_signoff [write_scratch signoff/nosigma.csv [join [lreplace [split $signoff_values \n] 1 1] \n]\n]
} -returnCodes error -match glob -result {*nosigma.csv: no row mismatch_sigma}

test mc-5.3 "a garbled signoff value fails with its line" -body {
    ::rumble::mc::read_signoff [write_scratch signoff/garbled.csv [string map {3.85 3.85x} $signoff_values]\n]
} -returnCodes error -match glob -result {*garbled.csv line 4: mismatch value 3.85x is not a number}

# the report on made-up runs
test mc-6.1 "the report writes both tables with their generator, and finds the shared seeds alike" -body {
    set made [make_runs report_made {1 2 3 4 5} {0.5 -1.0 2.0 0.5 1.0}]
    set signoff [file join $scratch report_signoff]
    file delete -force $signoff
    make_runs report_signoff/mc {1 2} {0.5 -1.0}
    write_scratch report_signoff/values.csv [join {
        row,where,value,unit,netlist
        "mismatch_sigma,\"tt, sigma of 2 samples\",1.0606601717798212,%,schematic"
        "mismatch,\"tt, 3sigma of 2 samples\",-3.4319805153394638,%,schematic"
        "mismatch,\"tt, 3sigma of 2 samples\",2.9319805153394638,%,schematic"
    } \n]\n
    set inputs [dict create unit [file join $root studies sizing_checks mc_unit_s400.out] record [file join $root cells cascode135.size.tcl]]
    set paths [dict create csv [file join $scratch report.csv] report [file join $scratch report.md]]
    set names [dict create runs made signoff signoff unit unit record record]
    set result [::rumble::mc::report $made 2 3 $signoff $inputs $paths $names]
    set rows [::rumble::mc::read_csv [dict get $paths csv]]
    set made_row [lindex $rows 0]
    list [llength $rows] [dict get $made_row run] [dict get $made_row count] [dict get $made_row mean_dic_pct] [dict get $made_row sigma_dic_pct] \
        [dict get $result gap_pct] [string match "<!-- generated by *" [::rumble::ngspice::read_file [dict get $paths report]]]
} -result {2 make_mc 3 0.500 1.500 0.0 1}

# the bench and its driver
test mc-7.1 "the bench fails when signoff has not set its netlist" -body {
    list [catch {exec env -u SIGNOFF_NETLIST [info nameofexecutable] [file join $root benches mc.tcl] 2>@1} message] $message
} -match glob -result {1 {mc bench: SIGNOFF_NETLIST is not set*}}

test mc-7.2 "a netlist without the top cell fails before any run" -body {
    set netlist [write_scratch bench/cells.spice ".subckt other a b\nr1 a b 1\n.ends\n"]
    list [catch {exec env SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$netlist SIGNOFF_DIR=[file dirname $netlist] \
        [info nameofexecutable] [file join $root benches mc.tcl] 2>@1} message] $message
} -match glob -result {1 {mc bench: */bench/cells.spice: no subcircuit cascode135*}}

test mc-7.3 "a report without its run folders is a usage error" -body {
    catch {::rumble::mc::command {mc report build/mc}} message options
    list $message [dict get $options -errorcode]
} -result {{bench mc report needs RUNDIR and SIGNOFF_RUN} {RUMBLE USAGE}}

test mc-7.4 "a seed that is not a whole number fails before any run" -body {
    ::rumble::mc::run_seed 1x [file join $scratch seeds]
} -returnCodes error -result {seed: 1x is not a whole number of at least 1}

file delete -force $scratch
cleanupTests
