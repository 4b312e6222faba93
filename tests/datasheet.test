package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases datasheet]

# scratch files go to a folder of their own, never into the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] khaki-band-datasheet-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

test f0map-codes {every code of both ranges is read with its own f0} -body {
    set found [datasheet::f0map [file join $cases f0map.log]]
    list [dict get $found 0 2] [dict get $found 0 15] [dict get $found 1 2] [dict get $found 1 15]
} -result {237.50 1781.25 1900.00 14250.00}

test f0map-short {a log without every code stops} -body {
    datasheet::f0map [file join $cases f0map_short.log]
} -returnCodes error -match glob -result {*does not give f0 at all 28 codes}

test harmonics-nine {nine harmonics in order, the fundamental first} -body {
    set levels [datasheet::harmonics [file join $cases thd.log]]
    list [llength $levels] [lindex $levels 0] [lindex $levels 1] [lindex $levels 2] [lindex $levels 17]
} -result {18 1 1.000000e-03 2 1.000000e-09}

test harmonics-short {a transient that printed fewer than nine harmonics stops} -body {
    datasheet::harmonics [file join $cases thd_short.log]
} -returnCodes error -match glob -result {*does not give nine harmonics}

test condition-corner {process, supply, temperature and passives of a deck} -body {
    datasheet::condition [file join $cases run.sp]
} -result {ss 1.62 0 high high}

test condition-typical {a typical deck names no passives, which are nominal} -body {
    datasheet::condition [file join $cases run_tt.sp]
} -result {tt 1.8 27 nominal nominal}

test condition-none {a deck that signoff did not write names no corner} -body {
    datasheet::condition [file join $cases norun.sp]
} -returnCodes error -match glob -result {*names no corner}

test specs-rows {only the [[spec]] tables are read, each with its own keys} -body {
    set rows [datasheet::specs [file join $cases specs.toml]]
    list [llength $rows] [dict get [lindex $rows 0] figure] [dict get [lindex $rows 1] about]
} -result {2 powerup.settle_ms {model against transistors}}

test records-map {the model's map at code 8 of both ranges} -body {
    set map [datasheet::records [file join $cases records]]
    list [dict get $map L 8 f0] [dict get $map H 8 ratio] [dict get $map L 2 corrected] [dict get $map H 15 corrected]
} -result {838.07 0.8473 2 15}

test records-quiet {the model's quiet map is read apart from range L} -body {
    set map [datasheet::records [file join $cases records]]
    list [dict get $map quiet 8 f0] [dict get $map quiet 15 ratio] [dict get $map quiet 8 corrected] [dict size [dict get $map quiet]]
} -result {848.13 0.8286 10 14}

test records-short {a map without every code stops} -body {
    datasheet::records [file join $cases records_short]
} -returnCodes error -match glob -result {*does not hold all 14 codes of range*}

test records-no-quiet {a map without its quiet rows stops} -body {
    datasheet::records [file join $cases records_no_quiet]
} -returnCodes error -match glob -result {*does not hold all 14 codes of range L in quiet mode}

test records-quiet-garbled {a quiet row whose f0 is no number stops} -body {
    datasheet::records [file join $cases records_garbled]
} -returnCodes error -match glob -result {*has a garbled line: L 1  8   1000        nan*}

test records-quiet-range-high {a row of range H in quiet mode is no record of the model} -setup {
    set folder [file join $scratch range_high]
    file mkdir $folder
    set text [text::load [file join $cases records f0_map.txt]]
    text::save [file join $folder f0_map.txt] [string map {{H 0  8} {H 1  8}} $text]
} -body {
    datasheet::records $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*has a garbled line: H 1  8*}

test f0map-quiet {the quiet map is read from its own lines, apart from range L} -body {
    set found [datasheet::f0map_quiet [file join $cases f0map.log]]
    list [dict size $found] [dict get $found 2] [dict get $found 15] [dict get [datasheet::f0map [file join $cases f0map.log]] 0 2]
} -result {14 240.00 1800.00 237.50}

test f0map-quiet-short {a log without f0 in quiet mode at every code stops} -body {
    datasheet::f0map_quiet [file join $cases f0map_quiet_short.log]
} -returnCodes error -match glob -result {*gives no f0 in quiet mode at code 11}

test f0map-quiet-garbled {a quiet line whose measure failed stops} -body {
    datasheet::f0map_quiet [file join $cases f0map_quiet_garbled.log]
} -returnCodes error -match glob -result {*has a garbled quiet line: quiet_range 0 code 8: f0  Hz}

test f0map-quiet-missing {a log of the default map alone stops} -body {
    datasheet::f0map_quiet [file join $cases f0map_short.log]
} -returnCodes error -match glob -result {*gives no f0 in quiet mode at code 2}

test supply-modes {the supply current at range L code 8 with quiet low and high} -body {
    datasheet::supply [file join $cases current.log]
} -result {low 1.7771 high 1.9934}

test supply-short {a current log without the quiet figure stops} -body {
    datasheet::supply [file join $cases current_short.log]
} -returnCodes error -match glob -result {*gives no idd_quiet_ua}

test supply-garbled {a quiet figure printed without its number stops} -body {
    datasheet::supply [file join $cases current_garbled.log]
} -returnCodes error -match glob -result {*gives '' as idd_quiet_ua}

test supply-twice {a figure printed twice is refused, since it cannot say which run it is} -setup {
    set path [makeFile "idd_l8_ua = 1.7\nidd_l8_ua = 1.8\nidd_quiet_ua = 2.0" twice.log]
} -body {
    datasheet::supply $path
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*gives idd_l8_ua more than once}

test spectrum-quiet {the quiet noise spectrum as frequency and density} -body {
    set rows [datasheet::spectrum [file join $cases noise-spectrum-quiet]]
    list [expr {[llength $rows] >= 20}] [expr {[lindex $rows 0 0] > 0}] [expr {[lindex $rows 0 1] > 0}]
} -result {1 1 1}

test spectrum-quiet-short {a spectrum of five points stops} -body {
    datasheet::spectrum [file join $cases noise-spectrum-quiet-short]
} -returnCodes error -match glob -result {*holds 5 points, too few for a spectrum}

test spectrum-quiet-garbled {a spectrum with a density of nan stops} -body {
    datasheet::spectrum [file join $cases noise-spectrum-quiet-garbled]
} -returnCodes error -match glob -result {*has a garbled line:*nan*}

test spectrum-quiet-missing {a run without the quiet spectrum stops} -body {
    datasheet::spectrum [file join $cases nothere noise-spectrum-quiet]
} -returnCodes error -match glob -result {no file *}

test misuse-known {f0 and peak gain at range H code 8 with quiet high} -body {
    datasheet::misuse [file join $cases misuse.txt]
} -result {f0 4100.5 peak 27.31}

test misuse-missing {without the misuse figures the datasheet stops and says what they are} -body {
    datasheet::misuse [file join $cases nothere.txt]
} -returnCodes error -match glob -result {no file *, which must give misuse_f0_hz and misuse_peak_gain_db*}

test misuse-short {a misuse file without its peak gain stops} -body {
    datasheet::misuse [file join $cases misuse_short.txt]
} -returnCodes error -match glob -result {*gives no misuse_peak_gain_db}

test misuse-garbled {a misuse figure without its number stops} -body {
    datasheet::misuse [file join $cases misuse_garbled.txt]
} -returnCodes error -match glob -result {*gives '' as misuse_peak_gain_db}

test compared-modes {the model's agreement under each quiet level} -body {
    set found [datasheet::compared [file join $cases model.log]]
    list [dict get $found low channel_f0_hz] [dict get $found high model_f0_hz] \
        [format %.3f [dict get $found high f0_error_pct]]
} -result {1074.84 1090.57 0.075}

test compared-short {a model log without its quiet-high figures stops} -body {
    datasheet::compared [file join $cases model_short.log]
} -returnCodes error -match glob -result {*gives no channel_f0_hz with quiet high}

test compared-garbled {an error of nan with quiet high stops} -body {
    datasheet::compared [file join $cases model_garbled.log]
} -returnCodes error -match glob -result {*gives 'nan' as f0_error_pct with quiet high}

test quiet-table {every quiet row with its worst figure and where it was found} -body {
    set lines [split [datasheet::quiet_table [file join $cases table_quiet.md]] \n]
    list [llength $lines] [lindex $lines 2] [lindex $lines 5]
} -result {11 {| f0 over target in quiet mode, every code of range L, untrimmed | at least 0.8, at most 1.2 | 0.84127 |  | ss_cold |} {| input-referred noise in quiet mode, 500 Hz to 2 kHz, range L code 8, from .noise | at most 18 | 17.204 | uV | ff_hot |}}

test quiet-table-missing {a run whose table lacks the quiet rows stops} -body {
    datasheet::quiet_table [file join $cases table_no_wake.md]
} -returnCodes error -match glob -result {*has no row f0_quiet}

test quiet-table-garbled {a quiet row without its worst figure stops} -body {
    datasheet::quiet_table [file join $cases table_quiet_garbled.md]
} -returnCodes error -match glob -result {*gives '' as the worst figure of noise_quiet}

test quiet-section {the section gives both supply currents and the misuse figures of its files} -setup {
    set run [file join $scratch run]
    foreach {bench file} {current current.log f0map f0map.log} {
        file mkdir [file join $run spec $bench tt]
        file copy -force [file join $cases $file] [file join $run spec $bench tt run.log]
    }
    file copy -force [file join $cases table_quiet.md] [file join $run spec table.md]
    set saved $datasheet::misuse
    set datasheet::misuse [file join $cases misuse.txt]
} -body {
    set text [datasheet::quiet $run]
    list [string match "## Quiet mode*" $text] [string match {*| low | first cell | 1.777 uA |*} $text] \
        [string match {*| high | both cells | 1.993 uA |*} $text] [string match {*4100.5 Hz against 7600.0 Hz*} $text] \
        [string match {*27.31 dB*} $text]
} -cleanup {
    set datasheet::misuse $saved
    file delete -force $run
} -result {1 1 1 1 1}

test quiet-section-no-current {a run without the current testbench stops the section} -setup {
    set run [file join $scratch run]
    file mkdir [file join $run spec]
    set saved $datasheet::misuse
    set datasheet::misuse [file join $cases misuse.txt]
} -body {
    datasheet::quiet $run
} -cleanup {
    set datasheet::misuse $saved
    file delete -force $run
} -returnCodes error -match glob -result {no file *current*}

test report-other-tree {a report whose inputs differ from the tree stops} -setup {
    set path [makeFile {{"verdict": "OPEN", "checks": {}, "inputs": {"README.md": "0000"}}} report.json]
} -body {
    datasheet::report $path
} -cleanup {
    removeFile report.json
} -returnCodes error -match glob -result {*is of another tree (README.md changed since)*}

test report-missing {a run that left no report stops} -body {
    datasheet::report [file join $cases nothere.json]
} -returnCodes error -match glob -result {no file *}

test offsets-known {the offset of each setting is read after its own setting line} -body {
    set found [datasheet::offsets [file join $cases sync.log]]
    list [dict get $found 0 2] [dict get $found 0 8] [dict get $found 1 15]
} -result {-1.84213 -2.10577 0.731904}

test offsets-short {a sync log that names range H code 15 but gives no offset stops} -body {
    datasheet::offsets [file join $cases sync_short.log]
} -returnCodes error -match glob -result {*gives no offset_lsb at range 1 code 15}

test offsets-garbled {an offset printed without its figure stops} -body {
    datasheet::offsets [file join $cases sync_garbled.log]
} -returnCodes error -match glob -result {*gives '' as offset_lsb at range 0 code 8}

test offset-table {one row per setting and one column per corner, in LSB to two places} -setup {
    set run [file join $scratch run]
    set log [text::load [file join $cases sync.log]]
    foreach corner {tt ss_cold ff_hot} change {{} {-1.84213 -3.5} {0.731904 1.249}} {
        file mkdir [file join $run spec sync $corner]
        text::save [file join $run spec sync $corner run.log] [string map $change $log]
    }
} -body {
    split [datasheet::offset_table $run] \n
} -cleanup {
    file delete -force $run
} -result {{| Range and code | tt | ss_cold | ff_hot |} |---|---|---|---| {| L 2 | -1.84 | -3.50 | -1.84 |} {| L 8 | -2.11 | -2.11 | -2.11 |} {| H 15 | 0.73 | 0.73 | 1.25 |}}

test offset-table-corner {a corner without its sync run stops} -setup {
    set run [file join $scratch run]
    foreach corner {tt ff_hot} {
        file mkdir [file join $run spec sync $corner]
        file copy -force [file join $cases sync.log] [file join $run spec sync $corner run.log]
    }
} -body {
    datasheet::offset_table $run
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {no file *ss_cold*}

test sync-supply {one column per corner, in uA to three places} -setup {
    set run [file join $scratch run]
    foreach corner {tt ss_cold ff_hot} value {0.29942 0.2811 0.3647} {
        file mkdir [file join $run spec syncsupply $corner]
        text::save [file join $run spec syncsupply $corner run.log] "supply = -3.1e-07\nidd_ua = $value\n"
    }
} -body {
    split [datasheet::sync_supply $run] \n
} -cleanup {
    file delete -force $run
} -result {{| Corner | tt | ss_cold | ff_hot |} |---|---|---|---| {| Supply at 4 kS/s (uA) | 0.299 | 0.281 | 0.365 |}}

test sync-supply-missing {a corner whose syncsupply run printed no current stops} -setup {
    set run [file join $scratch run]
    foreach corner {tt ss_cold ff_hot} {
        file mkdir [file join $run spec syncsupply $corner]
        text::save [file join $run spec syncsupply $corner run.log] "idd_ua = 0.3\n"
    }
    text::save [file join $run spec syncsupply ff_hot run.log] "Error: no such vector supply\n"
} -body {
    datasheet::sync_supply $run
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {*ff_hot*gives no idd_ua}

test sample-rates {every rate of make rates and the tied line} -body {
    set found [datasheet::sample_rates [file join $cases rates.txt]]
    list [dict get $found 0.5] [dict get $found 16] [dict get $found tied]
} -result {0.2248 0.7907 1.7771}

test sample-rates-no-tied {a table without the tied line stops} -body {
    datasheet::sample_rates [file join $cases rates_no_tied.txt]
} -returnCodes error -match glob -result {*gives no current with sample tied high*}

test ceiling-sync-current {the limit of sync_current from the configuration} -body {
    datasheet::ceiling sync_current
} -result 0.5

test mode-rows-missing {a run whose table lacks the wake row stops} -body {
    datasheet::mode_rows [file join $cases table_no_wake.md]
} -returnCodes error -match glob -result {*has no row wake}

test detect-thresholds {the threshold of every case, keyed by range, code and level} -body {
    set found [datasheet::thresholds [file join $cases detthreshold.log]]
    list [dict get $found 0 8 0] [dict get $found 0 8 3] [dict get $found 0 2 3] [dict get $found 1 15 0] \
        [dict size [dict get $found 0 8]]
} -result {24.1 98.6 103.4 23.7 2}

test detect-thresholds-short {a log without one level at range L code 8 stops} -body {
    datasheet::thresholds [file join $cases detthreshold_short.log]
} -returnCodes error -match glob -result {*gives no threshold_mvpp at range 0 code 8 level 3}

test detect-thresholds-garbled {a threshold of nan stops} -body {
    datasheet::thresholds [file join $cases detthreshold_garbled.log]
} -returnCodes error -match glob -result {*gives 'nan' as threshold_mvpp at range 1 code 15 level 0}

test detect-thresholds-twice {a threshold printed twice for one case stops} -setup {
    set text [text::load [file join $cases detthreshold.log]]
    set path [makeFile [string map {"threshold_mvpp = 98.6\n" "threshold_mvpp = 98.6\nthreshold_mvpp = 101.2\n"} $text] twice.log]
} -body {
    datasheet::thresholds $path
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*gives threshold_mvpp more than once at range 0 code 8 level 3}

test detect-thresholds-case-twice {a case run twice stops, since it cannot say which run it is} -setup {
    set text [text::load [file join $cases detthreshold.log]]
    set case "range 1 code 15 level 3: between 0.92 and 1.08 of the nominal\nthreshold_mvpp = 95.1\n"
    set path [makeFile "$text$case" twice.log]
} -body {
    datasheet::thresholds $path
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*gives range 1 code 15 level 3 more than once}

test detect-thresholds-meas {an ngspice meas line of the same name is not read} -setup {
    set path [makeFile "range 0 code 8 level 0: between 0.92 and 1.08 of the nominal\nthreshold_mvpp      =  2.410000e+01\n" meas.log]
} -body {
    datasheet::thresholds $path
} -cleanup {
    removeFile meas.log
} -returnCodes error -match glob -result {*gives no threshold_mvpp at range 0 code 8 level 0}

test detect-thresholds-old-case {a case that the datasheet no longer reads stops} -setup {
    set text [text::load [file join $cases detthreshold.log]]
    set case "range 0 code 8 level 1: between 0.92 and 1.08 of the nominal\nthreshold_mvpp = 49.3\n"
    set path [makeFile "$text$case" extra.log]
} -body {
    datasheet::thresholds $path
} -cleanup {
    removeFile extra.log
} -returnCodes error -match glob -result {*gives a case other than those of the datasheet}

test trip-levels {the detector alone's threshold at vo2 of levels 0 and 3} -body {
    set found [datasheet::trips [file join $cases trip.log]]
    list [dict get $found 0 threshold_mvpp] [dict get $found 0 threshold_ratio] \
        [dict get $found 3 threshold_mvpp] [dict get $found 3 threshold_ratio] [dict size $found]
} -result {26.2561 1.05024 100.235 1.00235 2}

test trip-short {a trip log that ends before level 3 stops} -body {
    datasheet::trips [file join $cases trip_short.log]
} -returnCodes error -match glob -result {*trip_short.log gives no threshold_mvpp at level 3}

test trip-garbled {a level that found no figure stops} -body {
    datasheet::trips [file join $cases trip_garbled.log]
} -returnCodes error -match glob -result {*trip_garbled.log gives 'failed' as threshold_mvpp at level 3}

test trip-nan {a ratio of nan stops} -setup {
    set text [text::load [file join $cases trip.log]]
    set path [makeFile [string map {"threshold_ratio = 1.05024\n" "threshold_ratio = nan\n"} $text] nan.log]
} -body {
    datasheet::trips $path
} -cleanup {
    removeFile nan.log
} -returnCodes error -match glob -result {*nan.log gives 'nan' as threshold_ratio at level 0}

test trip-twice {a threshold printed twice for one level stops} -setup {
    set text [text::load [file join $cases trip.log]]
    set path [makeFile [string map {"threshold_mvpp = 26.2561\n" "threshold_mvpp = 26.2561\nthreshold_mvpp = 27.0\n"} $text] twice.log]
} -body {
    datasheet::trips $path
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*twice.log gives threshold_mvpp more than once at level 0}

test trip-level-twice {a level run twice stops, since it cannot say which run it is} -setup {
    set text [text::load [file join $cases trip.log]]
    set level "level 3: between 0.9 and 1.1 of the nominal\nthreshold_mvpp = 99.1\nthreshold_ratio = 0.991\n"
    set path [makeFile "$text$level" twice.log]
} -body {
    datasheet::trips $path
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*twice.log gives level 3 more than once}

test trip-extra {a level other than 0 and 3 stops} -setup {
    set text [text::load [file join $cases trip.log]]
    set level "level 1: between 0.9 and 1.1 of the nominal\nthreshold_mvpp = 50.2\nthreshold_ratio = 1.004\n"
    set path [makeFile "$text$level" extra.log]
} -body {
    datasheet::trips $path
} -cleanup {
    removeFile extra.log
} -returnCodes error -match glob -result {*extra.log gives a level other than 0 and 3}

test trip-no-case {a figure before any level line stops} -setup {
    set path [makeFile "threshold_mvpp = 26.2\nlevel 0: between 0.96 and 1.12 of the nominal\nthreshold_mvpp = 26.2\nthreshold_ratio = 1.05\n" early.log]
} -body {
    datasheet::trips $path
} -cleanup {
    removeFile early.log
} -returnCodes error -match glob -result {*early.log gives threshold_mvpp = 26.2 under no case}

test detect-latencies {latency and release of levels 0 and 3} -body {
    set found [datasheet::latencies [file join $cases detlatency.log]]
    list [dict get $found 0 latency_ms] [dict get $found 0 release_ms] [dict get $found 3 latency_ms] \
        [dict get $found 3 release_ms]
} -result {2.4202 7.7442 1.29962 2.97496}

test detect-latencies-short {a level without its release stops} -body {
    datasheet::latencies [file join $cases detlatency_short.log]
} -returnCodes error -match glob -result {*gives no release_ms at level 3}

test detect-latencies-garbled {a latency printed without its figure stops} -body {
    datasheet::latencies [file join $cases detlatency_garbled.log]
} -returnCodes error -match glob -result {*gives '' as latency_ms at level 0}

test detect-latencies-twice {a release printed twice for one level stops} -setup {
    set text [text::load [file join $cases detlatency.log]]
    set path [makeFile [string map {"release_ms = 7.7442\n" "release_ms = 7.7442\nrelease_ms = 7.9\n"} $text] twice.log]
} -body {
    datasheet::latencies $path
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*gives release_ms more than once at level 0}

test detect-latencies-no-case {a figure before any level line stops} -setup {
    set path [makeFile "latency_ms = 2.4\nlevel 0, burst  V at the input\nlatency_ms = 2.4\nrelease_ms = 7.7\n" early.log]
} -body {
    datasheet::latencies $path
} -cleanup {
    removeFile early.log
} -returnCodes error -match glob -result {*gives latency_ms = 2.4 under no case}

test detect-blanking {each change's windows in order} -body {
    set found [datasheet::blanking [file join $cases detblanking.log]]
    list [dict get $found 1] [dict get $found 2] [dict get $found 3] [dict get $found 4]
} -result {{23.3785 40.4805} {81.5055 35.3893} 83.4472 0}

test detect-blanking-short {a quiet change without its way back stops} -body {
    datasheet::blanking [file join $cases detblanking_short.log]
} -returnCodes error -match glob -result {*gives no blanking_ms for quiet high to low (change 2)}

test detect-blanking-garbled {a blanking time of inf stops} -body {
    datasheet::blanking [file join $cases detblanking_garbled.log]
} -returnCodes error -match glob -result {*gives 'inf' as blanking_ms at change 3 at 0.001}

test detect-blanking-twice {a window printed twice stops} -setup {
    set text [text::load [file join $cases detblanking.log]]
    set path [makeFile "$text\nchange 4 at 0.001 s, detect high during the window: 0\nblanking_ms = 0\n" twice.log]
} -body {
    datasheet::blanking $path
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*gives change 4 at 0.001 more than once}

test detect-blanking-extra {a third window of a range change stops} -setup {
    set text [text::load [file join $cases detblanking.log]]
    set path [makeFile "$text\nchange 1 at 0.321 s, detect high during the window: 0\nblanking_ms = 0\n" extra.log]
} -body {
    datasheet::blanking $path
} -cleanup {
    removeFile extra.log
} -returnCodes error -match glob -result {*gives more windows of change 1 than the datasheet expects}

test detect-watching {the added and the watching current without and with a tone} -body {
    datasheet::watching [file join $cases detsupply.log]
} -result {silent {idd_na 15.833 watching_ua 0.223395} tone {idd_na 18.15 watching_ua 0.225725}}

test detect-watching-short {a supply log without the tone stops} -body {
    datasheet::watching [file join $cases detsupply_short.log]
} -returnCodes error -match glob -result {*does not give exactly two tones*}

test detect-watching-garbled {an added current of -nan stops} -body {
    datasheet::watching [file join $cases detsupply_garbled.log]
} -returnCodes error -match glob -result {*gives '-nan' as idd_na at tone 0.000197035}

test detect-watching-twice {a watching current printed twice stops} -setup {
    set text [text::load [file join $cases detsupply.log]]
    set path [makeFile [string map {"watching_ua = 0.223395\n" "watching_ua = 0.223395\nwatching_ua = 0.2234\n"} $text] twice.log]
} -body {
    datasheet::watching $path
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*gives watching_ua more than once at tone 0}

test detect-watching-order {a log that begins with the tone stops} -setup {
    set path [makeFile "tone 0.0002 V at the input, detect 0 V on average\nidd_na = 18\nwatching_ua = 0.22\ntone 0 V at the input, detect 0 V on average\nidd_na = 15\nwatching_ua = 0.22\n" order.log]
} -body {
    datasheet::watching $path
} -cleanup {
    removeFile order.log
} -returnCodes error -match glob -result {*does not begin with the case without a tone}

# a run folder with the detector's logs at every corner, each corner's figures changed a little
proc detector_run {run cases {skip {}}} {
    foreach {bench file} {detthreshold detthreshold.log detlatency detlatency.log detblanking detblanking.log} {
        foreach corner {tt ss_cold ff_hot} change {{} {24.1 21.6 2.4202 3.105 83.4472 97.25} {98.6 112.3 7.7442 6.12 23.3785 18.5}} {
            if {"$bench $corner" eq $skip} {
                continue
            }
            file mkdir [file join $run spec $bench $corner]
            text::save [file join $run spec $bench $corner run.log] [string map $change [text::load [file join $cases $file]]]
        }
    }
    file mkdir [file join $run spec detsupply tt]
    file copy -force [file join $cases detsupply.log] [file join $run spec detsupply tt run.log]
}

# a detector run folder with the trip log at every corner, changed in the same way
proc trip_run {detector cases {skip {}}} {
    foreach corner {tt ss_cold ff_hot} change {{} {26.2561 24.7489} {100.235 110.265}} {
        if {$corner eq $skip} {
            continue
        }
        file mkdir [file join $detector spec trip $corner]
        text::save [file join $detector spec trip $corner run.log] [string map $change [text::load [file join $cases trip.log]]]
    }
}

test detect-threshold-table {one row per case and one column per corner, in mVpp to one place} -setup {
    set run [file join $scratch run]
    detector_run $run $cases
} -body {
    set lines [split [datasheet::threshold_table $run] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lindex $lines 3] [lindex $lines 7]
} -cleanup {
    file delete -force $run
} -result {8 {| Range and code | Level | Nominal | tt | ss_cold | ff_hot |} {| L 8 | 0 | 25 | 24.1 | 21.6 | 24.1 |} {| L 8 | 3 | 100 | 98.6 | 98.6 | 112.3 |} {| H 15 | 3 | 100 | 95.1 | 95.1 | 95.1 |}}

test trip-table {levels 0 and 3 at vo2 with the nominal, one column per corner, in mVpp to one place} -setup {
    set detector [file join $scratch detector]
    trip_run $detector $cases
} -body {
    split [datasheet::trip_table $detector] \n
} -cleanup {
    file delete -force $detector
} -result {{| Level | Nominal | tt | ss_cold | ff_hot |} |---|---|---|---|---| {| 0 | 25 | 26.3 | 24.7 | 26.3 |} {| 3 | 100 | 100.2 | 100.2 | 110.3 |}}

test trip-table-corner {a corner without its trip run stops} -setup {
    set detector [file join $scratch detector]
    trip_run $detector $cases ff_hot
} -body {
    datasheet::trip_table $detector
} -cleanup {
    file delete -force $detector
} -returnCodes error -match glob -result {no file *trip*ff_hot*}

test detect-latency-table {latency and release of each level at each corner} -setup {
    set run [file join $scratch run]
    detector_run $run $cases
} -body {
    lrange [split [datasheet::latency_table $run] \n] 2 end
} -cleanup {
    file delete -force $run
} -result {{| 0 | latency (ms) | 2.42 | 3.10 | 2.42 |} {| 0 | release (ms) | 7.74 | 7.74 | 6.12 |} {| 3 | latency (ms) | 1.30 | 1.30 | 1.30 |} {| 3 | release (ms) | 2.97 | 2.97 | 2.97 |}}

test detect-blanking-table {one row per change in the testbench's order} -setup {
    set run [file join $scratch run]
    detector_run $run $cases
} -body {
    lrange [split [datasheet::blanking_table $run] \n] 2 end
} -cleanup {
    file delete -force $run
} -result {{| range L to H | 23.4 | 23.4 | 18.5 |} {| range H to L | 40.5 | 40.5 | 40.5 |} {| quiet low to high | 81.5 | 81.5 | 81.5 |} {| quiet high to low | 35.4 | 35.4 | 35.4 |} {| code 0 to 2 | 83.4 | 97.2 | 83.4 |} {| watch rising | 0.0 | 0.0 | 0.0 |}}

test detect-blanking-table-corner {a corner without its detblanking run stops} -setup {
    set run [file join $scratch run]
    detector_run $run $cases {detblanking ss_cold}
} -body {
    datasheet::blanking_table $run
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {no file *detblanking*ss_cold*}

test detect-watching-table {the added and the watching current at tt} -setup {
    set run [file join $scratch run]
    detector_run $run $cases
} -body {
    split [datasheet::watching_table $run] \n
} -cleanup {
    file delete -force $run
} -result {{| Input | Added by watch (nA) | Supply with watch high (uA) |} |---|---|---| {| idle | 15.8 | 0.223 |} {| 25 mVpp at out, at f0 | 18.1 | 0.226 |}}

test detect-section {the section gives the levels, the procedure and every table} -setup {
    set run [file join $scratch run]
    set detector [file join $scratch detector]
    detector_run $run $cases
    trip_run $detector $cases
    set rows {}
    foreach name $datasheet::detect_rows {
        lappend rows "| [dict get [datasheet::abouts] $name] | at most 1 | 0.5 |  | tt | 0.5 | 0.5 | met on the schematic |"
    }
    text::save [file join $run spec table.md] "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n[join $rows \n]\n"
} -body {
    set text [datasheet::detector $run $detector]
    list [string match "## Band-energy detector*" $text] [string match {*| 1 | 0 | 2 | 6 | 3 | 75 |*} $text] \
        [string match "*\n5. Pulse sample*" $text] [string match {*| H 15 | 0 | 25 | 23.7 | 23.7 | 23.7 |*} $text] \
        [string match {*| 3 | release (ms) | 2.97 |*} $text] [string match {*| watch rising | 0.0 |*} $text] \
        [string match {*| idle | 15.8 | 0.223 |*} $text] [string match {*(datasheet_detect.png)*} $text] \
        [string match {*| 3 | 100 | 100.2 | 100.2 | 110.3 |*} $text] [string match {*schematic*} $text]
} -cleanup {
    file delete -force $run $detector
} -result {1 1 1 1 1 1 1 1 1 0}

test detect-section-rows {a run whose table lacks the detector's rows stops the section} -setup {
    set run [file join $scratch run]
    set detector [file join $scratch detector]
    detector_run $run $cases
    trip_run $detector $cases
    file copy -force [file join $cases table_quiet.md] [file join $run spec table.md]
} -body {
    datasheet::detector $run $detector
} -cleanup {
    file delete -force $run $detector
} -returnCodes error -match glob -result {*has no row detect_threshold}

test characteristics-detector {the detector's and the macro's own rows follow the channel's and the core's, with their sources} -setup {
    set folder [file join $scratch characteristics]
    file mkdir $folder
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    foreach name {channel core detector macro} path {signoff/khaki_band.toml signoff/c4_core.limits.toml signoff/detector.limits.toml signoff/khaki_band_macro.limits.toml} {
        set about [dict get [lindex [datasheet::specs [file join $root $path]] 0] about]
        text::save [file join $folder $name.md] "$header| $about | at most 1 | 0.5 |  | tt | 0.5 | 0.5 | met |\n"
    }
} -body {
    set lines [split [datasheet::characteristics {*}[lmap name {channel core detector macro} {file join $folder $name.md}]] \n]
    list [llength $lines] [lindex [split [lindex $lines 3] |] 8] [lindex [split [lindex $lines 4] |] 8] \
        [string match {| vo2 amplitude above which detect rises*} [lindex $lines 4]] [lindex [split [lindex $lines 5] |] 8]
} -cleanup {
    file delete -force $folder
} -result {6 { c4_core alone, extracted } { detector alone, extracted } 1 { macro, extracted flat }}

test characteristics-stability {the phase margin row's source names the netlist of its opened loops} -setup {
    set folder [file join $scratch characteristics]
    file mkdir $folder
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    # the row's own text, so that a change to it in the limits file is seen here
    foreach row [datasheet::specs [file join $root signoff/khaki_band.limits.toml]] {
        if {[dict exists $row figure] && [dict get $row figure] eq "stability.pm_deg"} {
            set stability [dict get $row about]
        }
    }
    text::save [file join $folder channel.md] "$header| $stability | at least 60 | 66.1 | deg | ff_hot | 66.1 | 115.3 | met |\n"
    foreach name {core detector macro} path {signoff/c4_core.limits.toml signoff/detector.limits.toml signoff/khaki_band_macro.limits.toml} {
        set about [dict get [lindex [datasheet::specs [file join $root $path]] 0] about]
        text::save [file join $folder $name.md] "$header| $about | at most 1 | 0.5 |  | tt | 0.5 | 0.5 | met |\n"
    }
} -body {
    set lines [split [datasheet::characteristics {*}[lmap name {channel core detector macro} {file join $folder $name.md}]] \n]
    set cells [split [lindex $lines 2] |]
    list [string trim [lindex $cells 1]] [string match {schematic stages and bias mirror with the drawn bias_dac, buffer and detector, range L codes 2 and 8*quiet high} [string trim [lindex $cells 8]]] \
        [string trim [lindex [split [lindex $lines 3] |] 8]]
} -cleanup {
    file delete -force $folder
} -result [list "phase margin of each forward OTA loop at its stage's feedback network and load" 1 {c4_core alone, extracted}]

# a copy of the macro's LEF case with each pair of strings replaced
proc lef_copy {cases name changes} {
    makeFile [string map $changes [text::load [file join $cases macro.lef]]] $name
}

test lef-macro {the size of khaki_band and each pin's direction, layer and place, other macros skipped} -body {
    set found [datasheet::lef [file join $cases macro.lef]]
    set pins [dict get $found pins]
    list [dict get $found width] [dict get $found height] [dict keys $pins] \
        [lmap pin [dict keys $pins] {dict with pins $pin {format "%s %s %s %.2f" $direction $layer $edge $position}}]
} -result {100.000 50.000 {in out code0 range detect vdd} {{input met5 left 30.80} {output met4 left 0.20} {input met4 right 10.20} {input met3 top 20.20} {output met4 bottom 60.20} {inout met5 left 21.50}}}

test lef-missing {a missing LEF stops} -body {
    datasheet::lef [file join $cases nothere.lef]
} -returnCodes error -match glob -result {no file *nothere.lef}

test lef-other-macro {a LEF of another macro alone stops} -setup {
    set path [lef_copy $cases other.lef {"MACRO khaki_band" "MACRO detector" "END khaki_band" "END detector"}]
} -body {
    datasheet::lef $path
} -cleanup {
    removeFile other.lef
} -returnCodes error -match glob -result {*other.lef has no MACRO khaki_band}

test lef-no-size {a macro without its SIZE stops} -setup {
    set path [lef_copy $cases nosize.lef {"SIZE 100.000 BY 50.000 ;" ""}]
} -body {
    datasheet::lef $path
} -cleanup {
    removeFile nosize.lef
} -returnCodes error -match glob -result {*gives MACRO khaki_band no SIZE}

test lef-garbled {a port rectangle with three coordinates stops} -body {
    datasheet::lef [file join $cases macro_garbled.lef]
} -returnCodes error -match glob -result {*macro_garbled.lef has a garbled line: RECT 70.000 10.000 100.000 ;}

test lef-no-port {a pin without a PORT rectangle stops} -body {
    datasheet::lef [file join $cases macro_no_port.lef]
} -returnCodes error -match glob -result {*gives pin range no PORT rectangle}

test lef-no-direction {a pin without its DIRECTION stops} -setup {
    set path [lef_copy $cases nodirection.lef {"DIRECTION OUTPUT TRISTATE ;" ""}]
} -body {
    datasheet::lef $path
} -cleanup {
    removeFile nodirection.lef
} -returnCodes error -match glob -result {*gives pin detect no DIRECTION}

test lef-cut-short {a LEF that ends inside the macro stops} -setup {
    set text [text::load [file join $cases macro.lef]]
    set path [makeFile [string range $text 0 [string first "  OBS" $text]-1] short.lef]
} -body {
    datasheet::lef $path
} -cleanup {
    removeFile short.lef
} -returnCodes error -match glob -result {*ends inside MACRO khaki_band}

test lef-inside {a pin that reaches no edge stops} -setup {
    set path [lef_copy $cases inside.lef {"RECT 70.000 10.000 100.000 10.400 ;" "RECT 70.000 10.000 99.000 10.400 ;"}]
} -body {
    datasheet::lef $path
} -cleanup {
    removeFile inside.lef
} -returnCodes error -match glob -result {*pin code0 reaches no edge of the macro}

test lef-corner {a square pin in a corner stops, since its edge is unknown} -setup {
    set path [lef_copy $cases corner.lef {"RECT 70.000 10.000 100.000 10.400 ;" "RECT 99.000 49.000 100.000 50.000 ;"}]
} -body {
    datasheet::lef $path
} -cleanup {
    removeFile corner.lef
} -returnCodes error -match glob -result {*pin code0 sits in a corner}

test lef-outside {a pin beyond the SIZE stops} -setup {
    set path [lef_copy $cases outside.lef {"RECT 70.000 10.000 100.000 10.400 ;" "RECT 70.000 10.000 101.000 10.400 ;"}]
} -body {
    datasheet::lef $path
} -cleanup {
    removeFile outside.lef
} -returnCodes error -match glob -result {*pin code0 lies outside the macro}

test lef-origin {a macro moved by its ORIGIN stops} -setup {
    set path [lef_copy $cases origin.lef {"ORIGIN 0.000 0.000 ;\n  SIZE 100" "ORIGIN 5.000 0.000 ;\n  SIZE 100"}]
} -body {
    datasheet::lef $path
} -cleanup {
    removeFile origin.lef
} -returnCodes error -match glob -result {*places MACRO khaki_band at ORIGIN 5.000 0.000, and only 0 0 is read}

set wiring [file join $root tests cases wiring]

test wiring-rows {each net's macro, blocks' and added capacitance, vo2 first and then by added capacitance} -body {
    lmap row [wiring::rows $wiring [file join $wiring extracted]] {format "%s %.2f %.2f %.2f %s" {*}$row}
} -result {{vo2 54.50 51.50 3.00 back,front} {out 46.00 40.00 6.00 back} {vb 11.50 7.50 4.00 back,front} {in 11.25 11.00 0.25 front}}

test wiring-missing {a folder without the macro's extraction stops} -setup {
    set folder [makeDirectory extracted]
    file copy [file join $wiring extracted front.spice] [file join $wiring extracted back.spice] $folder
} -body {
    wiring::rows $wiring $folder
} -cleanup {
    removeDirectory extracted
} -returnCodes error -match glob -result {no extracted netlist *khaki_band.spice; run 'signoff extract signoff/khaki_band_macro.toml khaki_band'}

test wiring-missing-block {a folder without a block's extraction stops} -setup {
    set folder [makeDirectory extracted]
    file copy [file join $wiring extracted khaki_band.spice] [file join $wiring extracted front.spice] $folder
} -body {
    wiring::rows $wiring $folder
} -cleanup {
    removeDirectory extracted
} -returnCodes error -match glob -result {no extracted netlist *back.spice*}

test macro-section {the section gives the size, every pin's place, the picture and vo2's wiring} -body {
    set text [datasheet::macro [file join $cases macro.lef] $wiring [file join $wiring extracted]]
    list [string match "## Macro\n*" $text] [string match {*100.000 um wide and 50.000 um high*} $text] \
        [string match {*| out | output | left | 0.20 | met4 |*} $text] [string match {*| range | input | top | 20.20 | met3 |*} $text] \
        [string match {*!\[khaki_band layout\](khaki_band_layout.png)*} $text] \
        [string match {*adds 3.0 fF to vo2, on top of the 51.5 fF*} $text] [string match {*vo2 carries 54.5 fF in all*} $text] \
        [string match {*| vb | back, front | 7.5 | 4.0 | 11.5 |*} $text] [string match {*| out | back |*} $text]
} -result {1 1 1 1 1 1 1 1 0}

test macro-section-no-port {a LEF with a pin without its PORT stops the section} -body {
    datasheet::macro [file join $cases macro_no_port.lef] $wiring [file join $wiring extracted]
} -returnCodes error -match glob -result {*gives pin range no PORT rectangle}

test views-section {the README's views table, then what the model leaves out} -body {
    set text [datasheet::views [text::load [file join $cases readme_views.md]]]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 6] [string match {*| schematic | ip/khaki_band.sp |*} $text] \
        [string match {*| khaki_band | ip/khaki_band.sp | top level*} $text] \
        [string match {*lacks the pins watch, level0, level1 and detect*} [string map {\n " "} $text]]
} -result {{| View | File | Made by |} {| behavioural model | model/khaki_band.va | by hand |} 1 0 1}

test views-missing {a README without its views table stops} -body {
    datasheet::views "# khaki-band\n\n## Pins\n\n| Pin | Direction |\n|---|---|\n| in | input |\n"
} -returnCodes error -result {the README has no table under Views}

testConstraint gnuplot [expr {[auto_execok gnuplot] ne ""}]

test detect-plot {the threshold plot is drawn from every corner's channel and detector runs} -constraints gnuplot -setup {
    set run [file join $scratch run]
    set detector [file join $scratch detector]
    detector_run $run $cases
    trip_run $detector $cases
    set folder [file join $scratch plot]
    file mkdir $folder
} -body {
    datasheet::detect_plot $folder $run $detector $folder "set terminal pngcairo size 640,400\nset termoption noenhanced\n"
    list [file size [file join $folder datasheet_detect.png]] [text::load [file join $folder detect_ss_cold.txt]] \
        [text::load [file join $folder detect_ff_hot.txt]] [text::load [file join $folder detect_nominal.txt]]
} -cleanup {
    file delete -force $run $detector $folder
} -match glob -result {[1-9]* {0 21.6 24.7489
3 98.6 100.235
} {0 24.1 26.2561
3 112.3 110.265
} {0 25
3 100
}}

test detect-plot-trip {a corner without its trip run stops the plot} -constraints gnuplot -setup {
    set run [file join $scratch run]
    set detector [file join $scratch detector]
    detector_run $run $cases
    trip_run $detector $cases ss_cold
    set folder [file join $scratch plot]
    file mkdir $folder
} -body {
    datasheet::detect_plot $folder $run $detector $folder "set terminal pngcairo size 640,400\nset termoption noenhanced\n"
} -cleanup {
    file delete -force $run $detector $folder
} -returnCodes error -match glob -result {no file *trip*ss_cold*}

cleanupTests
file delete -force $scratch
