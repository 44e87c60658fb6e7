set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools spice.tcl]
source [file join [file dirname $here] tools raw.tcl]
source [file join [file dirname $here] tools grid.tcl]

proc fail {message} {
    puts stderr "modes: $message"
    exit 1
}

# ENVIRONMENT
set started [clock milliseconds]
if {[llength $argv] != 1} { fail "usage: tclsh benches/modes.tcl sky130|sg13g2" }
set kit [lindex $argv 0]
if {[catch {spice::known $kit} message]} { fail $message }
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
if {![file isdirectory $folder]} { fail "no run folder $folder" }
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} { fail "$name names no readable file: $env($name)" }
}
if {![string is double -strict $vdd] || !($vdd > 0)} { fail "SIGNOFF_VDD is $vdd, not a positive number" }
# The settings file sets ve after the header's own line, so a row's ve is set again after both.
set excess ""
if {[info exists env(SIGNOFF_VE)] && $env(SIGNOFF_VE) ne ""} {
    set excess $env(SIGNOFF_VE)
    if {![string is double -strict $excess]} { fail "SIGNOFF_VE is $excess, not a number" }
}

set template [spice::slurp [file join $here modes.sp]]
set title [lindex [split $template \n] 0]
set body [join [lrange [split [regsub {\n\.end\s*$} $template ""] \n] 1 end] \n]

# STEPS
set counts [dict create cases 0 reset_cases 0 refined 0 retried 0]
set fallbacks {}
set trigger 10e-9
set reset_trigger 1e-9      ;# inside the initial RSTN pulse
set margin 100e-12
set fine 20e-12
set coarse 100e-12
set plateau_spacing 500e-12
set rest_span 1e-9
set rest_current 1e-6
set pace_step 20e-12
set plateau_step 100e-12
set pace_before 1e-9
set pace_after 500e-12
set retry_span 10e-9
set rstn_delay 20e-9        ;# from OUT rising in the reference run to RSTN falling
set rearm_bound 20e-9       ;# from RSTN rising to OUT falling, for a pixel that re-armed
set rearm_rest 10e-9        ;# at rest from that bound to the next trigger
set pace_settle 5e-9        ;# paced after RSTN rises and after the next trigger
# Outside the paced spans the step is capped at 100 ps at the shortest setting and at 2 ns at the longest, whose
# runs are mostly the slow ramp of DLY. In a trial on SG13G2 at slow_hot a cap of 1 ns gave the same figures and
# took a fifth longer.
set settings {
    shortest {select 1m maximum_step 100p}
    longest {select 1e15 maximum_step 2n}
}

# SIMULATION
# Each run is one deck in the run folder. A failed run stops the bench, so no figure rests on it.
# A pace source with a breakpoint every pace_step around the edges of RESET holds the step there to a few
# picoseconds, while the maximum step of the setting covers the slow rest of the run. Spans are {from to step}.
proc deck {parameters spans} {
    global title body excess env
    set lines [list $title ".include \"$env(SIGNOFF_HEADER)\""]
    if {$excess ne ""} { lappend lines ".param ve=$excess" }
    lappend lines ".include \"$env(SIGNOFF_NETLIST)\"" $body
    if {[llength $spans]} {
        set points {}
        set last 0.0
        foreach span $spans {
            lassign $span from to step
            set count [expr {int(floor(($to - $from) / $step))}]
            for {set index 0} {$index <= $count} {incr index} {
                set time [expr {$from + $index * $step}]
                if {$time <= $last} { continue }
                lappend points "[format %.6e $time] [expr {[llength $points] % 2}]"
                set last $time
            }
        }
        lappend lines "vpace pace 0 pwl(0 0" {*}[lmap {one two three four} $points {string trim "+ $one $two $three $four"}] "+ )" \
            "rpace pace 0 1k"
    }
    foreach {key value} $parameters { lappend lines ".param $key=$value" }
    lappend lines .end
    join $lines \n
}

# On SG13G2 a run can stop with too small a time step in the SPAD junction as RESET starts to rise in the event
# after its case, when a long step runs into that edge. Such a run is repeated with the 10 ns around
# the time where it stopped paced at plateau_step, at most twice, which leaves every step before that alone.
proc simulate {name parameters {spans {}}} {
    global folder kit plateau_step retry_span
    set raw [file join $folder modes.raw]
    for {set attempt 0} {1} {incr attempt} {
        file delete $raw
        if {![catch {spice::run $kit $folder $name [deck $parameters [lsort -real -index 0 $spans]]\n} log]} { break }
        if {$attempt == 2 || ![regexp -nocase {timestep too small; time = ([-+0-9.eE]+)} $log - stopped]} {
            fail [expr {$attempt ? "$log, after $attempt retries" : $log}]
        }
        dict incr ::counts retried
        lappend spans [list [expr {$stopped - $retry_span / 2}] [expr {$stopped + $retry_span / 2}] $plateau_step]
    }
    if {[string match "*Transient op finished*" $log]} { lappend ::fallbacks $name }
    if {![file exists $raw]} { fail "$name wrote no modes.raw" }
    set kept [file join $folder $name.raw]
    file rename -force $raw $kept
    if {[catch {raw::read_one $kept} plot]} { fail $plot }
    set waves [dict create]
    foreach {key vector} {time time a v(va) out v(out) rstn v(rstn) reset v(xdut.reset)
            current i(v.xspad.vavalanche) excess v(excess_at) series v(series_at) latch v(latch_at)
            window v(window_at) rstn_width v(rstn_width_at)} {
        if {[catch {raw::vector $plot $vector} values]} { fail $values }
        dict set waves $key $values
    }
    dict set waves raw $kept
    return $waves
}

# WAVEFORM MEASURES
proc stop_time {waves} { lindex [dict get $waves time] end }

# The largest of each key over the span before the trigger, and whether every one stays below a tenth of VDD.
proc rest {waves keys trigger} {
    global vdd rest_span
    set from [expr {max(0.0, $trigger - $rest_span)}]
    set levels [dict create]
    set quiet 1
    foreach key $keys {
        set level [lindex [grid::largest $waves $key $from $trigger] 0]
        dict set levels $key $level
        if {$level == -Inf || $level >= 0.1 * $vdd} { set quiet 0 }
    }
    list $quiet $levels
}

# REFERENCE RUN
# Every case instant is placed from the edges of this run, at this corner and supply. A first pass finds the
# edges roughly, and the next paces the spans around them as every case of the setting will.
proc edges {waves} {
    global trigger vdd
    set half [expr {$vdd / 2.0}]
    set up [grid::edge $waves out $half rising $trigger]
    set down [expr {$up eq "" ? "" : [grid::edge $waves out $half falling $up]}]
    set rise [grid::edge $waves reset $half rising $trigger]
    set fall [expr {$rise eq "" ? "" : [grid::edge $waves reset $half falling $rise]}]
    set released [grid::edge $waves rstn $half rising 0]
    set recharged ""
    if {$rise ne ""} {
        set rest [grid::value_at $waves a $trigger]
        set top [lindex [grid::largest $waves a $trigger $rise] 0]
        set recharged [grid::edge $waves a [expr {$rest + 0.1 * ($top - $rest)}] falling $rise]
    }
    dict create out_up $up out_down $down reset_rise $rise reset_fall $fall recharged $recharged rstn_rise $released
}

proc missing {found} {
    set absent {}
    dict for {key value} $found {
        if {$value eq ""} { lappend absent $key }
    }
    return $absent
}

# The plateau of RESET between recharge and its fall is paced at plateau_step, because the discharge of DLY
# there sets the time and slope of the fall of RESET, but it has no fast edge.
proc paced_spans {found start} {
    global margin pace_step plateau_step pace_before pace_after
    set recharged [expr {[dict get $found recharged] + $margin + $pace_after}]
    set fall [dict get $found reset_fall]
    set falling [expr {max($recharged, $fall - $pace_before)}]
    list [list $start $recharged $pace_step] [list $recharged $falling $plateau_step] \
        [list $falling [expr {max($recharged, $fall + $margin) + $pace_after}] $pace_step]
}

proc inside {found spans} {
    global margin pace_before pace_after
    lassign [lindex $spans 0] from recharged_end
    lassign [lindex $spans 2] falling to
    set recharged [expr {[dict get $found recharged] + $margin}]
    set fall [dict get $found reset_fall]
    expr {[dict get $found reset_rise] - $from >= $pace_before / 2 && $recharged_end - $recharged >= $pace_after / 2
        && ($fall - $falling >= $pace_before / 2 || $falling == $recharged_end) && $to - $fall - $margin >= $pace_after / 2}
}

# A paced pass is taken when its edges lie at least half the margins inside its spans, and is repeated on its
# own edges otherwise, at most three times. The slow ramp of DLY makes the rise of RESET move by up to 1.5 ns
# with the step before it, so the paced start only ever moves earlier, and the steps before it stay as they were.
proc reference {setting parameters} {
    global trigger pace_before excess
    set values [dict merge $parameters [dict create trigger $trigger again 1 rstn_at 1 \
        window "{select < 1 ? window_min : window_max}" stop "{trigger + window}"]]
    set waves [simulate reference_${setting}_rough $values]
    set used [lindex [dict get $waves excess] 0]
    if {$excess ne "" && abs($used - $excess) > 1e-6} { fail "the deck ran at ve $used, not $excess" }
    set result [dict create window [lindex [dict get $waves window] 0] rstn_width [lindex [dict get $waves rstn_width] 0]]
    lassign [rest $waves {a out reset} $trigger] quiet levels
    if {!$quiet} { return [dict merge $result [dict create levels $levels]] }
    set found [edges $waves]
    set start Inf
    for {set pass 1} {$pass <= 3} {incr pass} {
        if {[llength [missing $found]]} { return [dict merge $result $found [dict create waves $waves]] }
        set start [expr {min($start, [dict get $found reset_rise] - $pace_before)}]
        set spans [paced_spans $found $start]
        set waves [simulate reference_$setting $values $spans]
        set found [edges $waves]
        if {[llength [missing $found]]} { return [dict merge $result $found [dict create waves $waves]] }
        if {[inside $found $spans]} {
            return [dict merge $result $found [dict create waves $waves spans $spans passes $pass]]
        }
    }
    fail "the edges of the $setting setting lie outside their paced spans after three passes"
}

# CASES
# A case runs from rest with the first trigger at 10 ns and a second at its instant, until four dead times of
# its setting after the instant. The case during RSTN has its only trigger at 1 ns. An rstn_at of 1 s puts the
# pulse of RSTN in a dead time past the end of every run but its own case.
proc run_case {setting parameters reference from step during_rstn index} {
    global trigger reset_trigger fine vdd rest_span rest_current pace_step pace_after
    set instant [expr {$from + $step * $fine}]
    set dead [dict get $reference dead]
    set stop [expr {$instant + 4 * $dead}]
    if {$during_rstn} {
        set values [dict create trigger $reset_trigger again 1 rstn_at 1 stop $stop]
        set spans [list [list [expr {$instant / 2}] [expr {[dict get $reference rstn_rise] + $pace_after}] $pace_step]]
    } else {
        set values [dict create trigger $trigger again $instant rstn_at 1 stop $stop]
        set spans [dict get $reference spans]
    }
    set waves [simulate [format %s_%03d $setting $index] [dict merge $parameters $values] $spans]
    set half [expr {$vdd / 2.0}]

    # REST BEFORE THE FIRST TRIGGER
    # RSTN holds RESET high over the trigger of the case during RSTN, so only A and OUT are held there.
    if {$during_rstn} {
        lassign [rest $waves {a out} $reset_trigger] quiet levels
    } else {
        lassign [rest $waves {a out reset} $trigger] quiet levels
    }
    set latch [lindex [dict get $waves latch] 0]
    set end [stop_time $waves]

    # A case is meant to avalanche when the branch current at its instant in the reference run would exceed the
    # latch current.
    set anode [grid::value_at [dict get $reference waves] a $instant]
    set threshold [expr {[lindex [dict get $waves excess] 0] - $latch * [lindex [dict get $waves series] 0]}]
    set case [dict create setting $setting step $step instant $instant rstn $during_rstn anode $anode \
        meant [expr {$anode < $threshold}] raw [dict get $waves raw] during_reset 0 late "" rest $quiet levels $levels]

    # The trigger edge starts 5 ps before the instant.
    set onset [expr {$instant - 5e-12}]
    lassign [grid::largest $waves current $onset $end] peak peak_time
    dict set case peak $peak
    dict set case avalanche [expr {$peak > $latch}]
    if {[dict get $case avalanche]} {
        set start [grid::edge $waves current $latch rising $onset]
        if {$start eq ""} { set start $onset }
        if {$during_rstn} {
            dict set case during_reset [expr {[grid::value_at $waves rstn $start] < $half}]
            set release [grid::edge $waves rstn $half rising $start]
        } else {
            dict set case during_reset [expr {[grid::value_at $waves reset $start] > $half}]
            set release [grid::edge $waves reset $half falling $start]
        }
        if {[dict get $case during_reset]} {
            # The quench ends at the last fall below a tenth of the peak, so a current that dips and rises
            # again is not taken as quenched. One that has ended before RESET falls counts as 0.
            set tenth [expr {0.1 * $peak}]
            set falls [raw::crossings [dict get $waves time] [dict get $waves current] $tenth falling $peak_time]
            if {$release eq "" || ![llength $falls] || [grid::value_at $waves current $end] >= $tenth} {
                dict set case late [expr {4 * $dead * 1e12}]
            } else {
                dict set case late [expr {max(0.0, ([lindex $falls end] - $release) * 1e12)}]
            }
        }
    }

    # REST AT THE END
    set rest_from [expr {$end - $rest_span}]
    dict set case a_end [lindex [grid::largest $waves a $rest_from $end] 0]
    dict set case reset_end [lindex [grid::largest $waves reset $rest_from $end] 0]
    dict set case current_end [lindex [grid::largest $waves current $rest_from $end 1] 0]
    dict set case stuck [expr {[dict get $case a_end] >= 0.1 * $vdd || [dict get $case reset_end] >= 0.1 * $vdd
        || [dict get $case current_end] >= $rest_current}]
    dict set case failed [expr {[dict get $case meant] && ![dict get $case avalanche]}]
    return $case
}

# RSTN IN A DEAD TIME
# RSTN falls rstn_delay after OUT rises in the reference run and stays low for the width in the kit's settings.
# The trigger after it comes rearm_rest after the bound, and the run lasts four dead times past that trigger.
# The spans from RSTN falling until pace_settle after it rises, and around the trigger, are paced at pace_step,
# and the time between at plateau_step, so the bound is read at the same step in every run.
proc run_rstn {setting parameters reference index} {
    global trigger vdd rstn_delay rearm_bound rearm_rest pace_settle rest_span rest_current pace_step plateau_step \
        pace_before
    set fall [expr {[dict get $reference out_up] + $rstn_delay}]
    set rise [expr {$fall + [dict get $reference rstn_width]}]
    set again [expr {$rise + $rearm_bound + $rearm_rest}]
    set settled [expr {$rise + $pace_settle}]
    set spans [list [list [expr {$fall - $pace_before}] $settled $pace_step] \
        [list $settled [expr {$again - $pace_before}] $plateau_step] \
        [list [expr {$again - $pace_before}] [expr {$again + $pace_settle}] $pace_step]]
    set values [dict create trigger $trigger again $again rstn_at $fall stop [expr {$again + 4 * [dict get $reference dead]}]]
    set waves [simulate [format %s_%03d_rstn $setting $index] [dict merge $parameters $values] $spans]
    lassign [rest $waves {a out reset} $trigger] quiet levels
    set limits [dict create vdd $vdd from $trigger bound $rearm_bound again $again dead_end [dict get $reference out_down] \
        latch [lindex [dict get $waves latch] 0] rest_current $rest_current rest_span $rest_span]
    dict merge [grid::rearm $waves $limits] [dict create rest $quiet levels $levels raw [dict get $waves raw]]
}

proc levels {levels} {
    join [lmap {key level} $levels { format "%s %.3f V" [string toupper $key] $level }] ", "
}

proc outcome {case} {
    lmap key {rest avalanche during_reset stuck failed} { dict get $case $key }
}

# SETTINGS
# The grid runs from 100 ps before RESET rises to 100 ps after the later of the end of recharge and the fall of
# RESET, because RESET stays high for some nanoseconds after recharge while M7 discharges DLY. At tt the
# shortest setting takes every 20 ps up to 100 ps after recharge. Elsewhere the first grid is 100 ps apart up to
# 100 ps after recharge, and on the RESET plateau 100 ps apart at tt and 500 ps elsewhere. It is refined to 100 ps
# and then to 20 ps between neighbours that end differently (at rest or not, avalanche or not, during RESET or
# not, stuck or not, failed or not), to keep CI within its budget. On the plateau A is held at VSS by M4 and only
# DLY moves, so every instant there ends alike until RESET falls, and the refinement finds that fall. The whole
# 20 ps grid at every corner is a crossings run outside CI.
# The width of the reset pulse is read in each reference run, and a run without both edges of RESET, or not at
# rest before its trigger, gives its window. The case with RSTN low in a dead time runs at the longest setting.
set stuck 0
set late 0.0
set late_case ""
set figures [dict create]
set widths [dict create]
set lines {}
set table {}
foreach {setting parameters} $settings {
    set reference [reference $setting $parameters]
    set window [dict get $reference window]
    if {[dict exists $reference levels]} {
        dict set widths $setting $window
    } else {
        dict set widths $setting [grid::pulse_width [dict get $reference waves] reset [expr {$vdd / 2.0}] $trigger $window]
    }
    set absent [missing [dict remove $reference window rstn_width waves spans passes levels]]
    if {[dict exists $reference levels] || [llength $absent]} {
        set stuck 1
        set late [expr {max($late, $window * 1e12)}]
        if {[dict exists $reference levels]} {
            lappend lines "modes: the reference run at the $setting setting is not at rest before its trigger\
                ([levels [dict get $reference levels]]), so no case ran"
        } else {
            lappend lines "modes: the reference run at the $setting setting has no [join $absent {, }], so no case ran"
        }
        foreach key {dead reset_rise reset_fall recharged} { dict set figures ${key}_${setting}_ns [expr {$window * 1e9}] }
        if {$setting eq "longest"} {
            dict set figures rstn_rearmed 0
            foreach key {rstn_width rstn_rearm} { dict set figures ${key}_ns [expr {$window * 1e9}] }
        }
        continue
    }
    dict set reference dead [expr {[dict get $reference out_down] - [dict get $reference out_up]}]
    set rise [dict get $reference reset_rise]
    set from [expr {$rise - $margin}]
    set to [expr {max([dict get $reference recharged], [dict get $reference reset_fall]) + $margin}]
    # Instants lie on a 20 ps lattice from the start of the grid.
    set steps [expr {int(ceil(($to - $from) / $fine - 1e-6))}]
    set stride [expr {round($coarse / $fine)}]
    set plateau [expr {$corner eq "tt" ? $stride : round($plateau_spacing / $fine)}]
    set last [expr {$plateau * int(ceil(double($steps) / $plateau))}]
    set settled [expr {min($last, int(ceil(([dict get $reference recharged] + $margin - $from) / $fine - 1e-6)))}]
    set spans [list [list $settled [expr {$corner eq "tt" && $setting eq "shortest" ? 1 : $stride}]] [list $last $plateau]]
    set index 0
    set ran [dict create]
    foreach step [grid::first $spans] {
        dict set ran $step [run_case $setting $parameters $reference $from $step 0 [incr index]]
    }
    foreach spacing [list $stride 1] {
        set outcomes [lmap step [lsort -integer [dict keys $ran]] { list $step [outcome [dict get $ran $step]] }]
        foreach interval [grid::between $outcomes $spacing] {
            dict incr counts refined
            foreach step $interval {
                dict set ran $step [run_case $setting $parameters $reference $from $step 0 [incr index]]
            }
        }
    }
    set cases [lmap step [lsort -integer [dict keys $ran]] { dict get $ran $step }]
    # The case during RSTN counts as late quench from the rise of RSTN, since RSTN holds RESET high there.
    lappend cases [run_case $setting $parameters $reference $reset_trigger 0 1 [incr index]]

    foreach case $cases {
        dict incr counts cases
        set instant [dict get $case instant]
        if {[dict get $case rstn]} {
            set name "the case during RSTN at the $setting setting"
        } else {
            set name [format "the case %.0f ps after RESET rises at the %s setting" [expr {($instant - $rise) * 1e12}] $setting]
        }
        if {[dict get $case during_reset]} {
            dict incr counts reset_cases
            if {$late_case eq "" || [dict get $case late] > $late} {
                set late [expr {max($late, [dict get $case late])}]
                set late_case $name
            }
        }
        if {![dict get $case rest]} {
            set stuck 1
            if {$late_case eq "" || $window * 1e12 > $late} {
                set late [expr {max($late, $window * 1e12)}]
                set late_case $name
            }
            lappend lines "modes: $name is not at rest before its trigger ([levels [dict get $case levels]])"
        }
        if {[dict get $case failed]} {
            set stuck 1
            lappend lines [format "modes: %s was meant to avalanche (A at %.3f V) but its current peaked at %.1f uA" \
                $name [dict get $case anode] [expr {[dict get $case peak] * 1e6}]]
        }
        if {[dict get $case stuck]} {
            set stuck 1
            lappend lines [format "modes: %s is not at rest at its end (A %.3f V, RESET %.3f V, current %.2f uA)" \
                $name [dict get $case a_end] [dict get $case reset_end] [expr {[dict get $case current_end] * 1e6}]]
        }
        if {![dict get $case stuck] && ![dict get $case failed]} { file delete [dict get $case raw] }
        lappend table [format "%-8s %10.1f %8.1f %4d %6.3f %5d %9d %6d %8.1f %9s %5d" $setting [expr {$instant * 1e12}] \
            [expr {($instant - $rise) * 1e12}] [dict get $case rest] [dict get $case anode] [dict get $case meant] \
            [dict get $case avalanche] [dict get $case during_reset] [expr {[dict get $case peak] * 1e6}] \
            [expr {[dict get $case late] eq "" ? "-" : [format %.1f [dict get $case late]]}] [dict get $case stuck]]
    }

    if {$setting eq "longest"} {
        set rstn [run_rstn $setting $parameters $reference [incr index]]
        dict incr counts cases
        set name "the case with RSTN low in the dead time"
        if {![dict get $rstn rest]} {
            set stuck 1
            if {$late_case eq "" || $window * 1e12 > $late} {
                set late [expr {max($late, $window * 1e12)}]
                set late_case $name
            }
            lappend lines "modes: $name is not at rest before its trigger ([levels [dict get $rstn levels]])"
        }
        foreach fault [dict get $rstn faults] { lappend lines "modes: in $name, $fault" }
        set rearmed [expr {[dict get $rstn rest] && ![llength [dict get $rstn faults]]}]
        if {$rearmed} {
            file delete [dict get $rstn raw]
        } else {
            set stuck 1
        }
        dict set figures rstn_rearmed $rearmed
        dict set figures rstn_width_ns [expr {[dict get $rstn rise] eq "" ? $window * 1e9
            : ([dict get $rstn rise] - [dict get $rstn fall]) * 1e9}]
        dict set figures rstn_rearm_ns [expr {[dict get $rstn rearm] eq "" ? $window * 1e9 : [dict get $rstn rearm] * 1e9}]
    }

    dict set figures dead_${setting}_ns [expr {[dict get $reference dead] * 1e9}]
    foreach key {reset_rise reset_fall recharged} {
        dict set figures ${key}_${setting}_ns [expr {[dict get $reference $key] * 1e9}]
    }
}

# FIGURES
set heading [format "%-8s %10s %8s %4s %6s %5s %9s %6s %8s %9s %5s" setting instant_ps rise_ps rest a_v meant \
    avalanche reset peak_ua late_ps stuck]
spice::write [file join $folder cases.txt] [join [concat [list $heading] $table] \n]\n
foreach line $lines { puts $line }
if {[llength $fallbacks]} {
    puts "modes: the operating point converged only by the transient fallback in [join $fallbacks {, }]"
}
if {$late_case ne ""} { puts "modes: the latest quench is that of $late_case" }
puts "stuck = $stuck"
puts "late_quench_ps = [format %.2f $late]"
puts "reset_ns = [format %.4f [expr {[grid::widest [dict values $widths]] * 1e9}]]"
dict for {setting width} $widths { puts "reset_${setting}_ns = [format %.4f [expr {$width * 1e9}]]" }
puts "cases = [dict get $counts cases]"
puts "reset_cases = [dict get $counts reset_cases]"
puts "refined_intervals = [dict get $counts refined]"
puts "retries = [dict get $counts retried]"
puts "fallback_runs = [llength $fallbacks]"
dict for {key value} $figures { puts "$key = [format %.6g $value]" }
puts "run_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
