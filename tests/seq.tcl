# ============================================================================
# seq.tcl    sequencer READY clear and trim search, RTL and netlist
# ============================================================================
# The same Icarus bench drives the synthesised netlist (with the kit's cell
# models), the RTL, and a copy of the RTL patched with the deliberate test
# bug tests/faults/seq_no_async_clear.patch, which must fail. Run from the
# project root, alone or sourced from tests/run.tcl, whose report and
# counters it then shares.
set seq_root   [pwd]
set seq_folder [file join $seq_root build tests seq]
set seq_netlist [file join $seq_root build seq seq.v]
set seq_models [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
file mkdir $seq_folder

# a whole sequence takes at least the BIAS and SETTLE counts, read from the
# parameters' defaults in rtl/seq.sv, with which the netlist is synthesised
set seq_whole 0
set seq_channel [open [file join $seq_root rtl seq.sv] r]
set seq_source [read $seq_channel]
close $seq_channel
foreach seq_parameter {BIAS_CYCLES SETTLE_CYCLES} {
    if {![regexp "parameter int $seq_parameter\\s*=\\s*(\\d+)" $seq_source -> seq_value]} {
        error "tests/seq.tcl: $seq_parameter not found in rtl/seq.sv"
    }
    incr seq_whole $seq_value
}

source [file join $seq_root tests report.tcl]
set seq_mark [report_begin]

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
# The clock is given edge by edge, so "stopped" means no edge at all. Every
# check prints one CHECK line; a monitor counts each moment at which READY
# is high while bias_ok_n is high.
set seq_bench {`timescale 1ns / 1ps
module bench;
    reg clk = 0, rst_n = 0, pd = 1, por_n = 0, bias_ok_n = 1;
    reg cal = 0, sign = 0, sign_follows = 0;
    reg [5:0] trim_in = 0;
    wire bias_en, fol_en, ready, cal_fail;
    wire [5:0] trim, trim_out;
    integer violations = 0;
    integer cycles_to_ready;
    reg went_off;

    seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .por_n(por_n),
             .bias_ok_n(bias_ok_n), .cal(cal), .sign(sign), .bias_en(bias_en),
             .fol_en(fol_en), .ready(ready), .cal_fail(cal_fail), BUSES);

    // converter stand-in: the output lies above zero from T = 12 up
    always @(trim or sign_follows)
        if (sign_follows) sign = ($signed(trim) > 6'sd11);

    always @(bias_ok_n or ready) begin
        #0.001;
        if (bias_ok_n === 1'b1 && ready !== 1'b0) violations = violations + 1;
    end

    task tick(input integer n);
        repeat (n) begin
            #500 clk = 1;
            #500 clk = 0;
        end
    endtask

    // clock until READY rises, at most limit cycles; notes whether the
    // sequence passed through OFF on the way
    task run_to_ready(input integer limit);
        begin
            cycles_to_ready = 0;
            went_off = 0;
            while (ready !== 1'b1 && cycles_to_ready < limit) begin
                tick(1);
                cycles_to_ready = cycles_to_ready + 1;
                if (bias_en === 1'b0) went_off = 1;
            end
        end
    endtask

    task check(input [8*48-1:0] name, input ok);
        if (ok) $display("CHECK %0s PASS", name);
        else    $display("CHECK %0s FAIL ready=%b bias_en=%b fol_en=%b cycles=%0d",
                         name, ready, bias_en, fol_en, cycles_to_ready);
    endtask

    initial begin
        // power-on clear, reset, then the PD release with bias_ok absent
        #100 por_n = 1;
        rst_n = 1;
        tick(3);
        pd = 0;
        tick(20);
        check("no_ready_without_bias_ok", ready === 1'b0 && fol_en === 1'b0);

        // wake
        bias_ok_n = 0;
        run_to_ready(100);
        check("wakes", ready === 1'b1);

        // loss of bias_ok in READY, clock stopped
        #3000 bias_ok_n = 1;
        #1;
        check("ready_falls_at_once", ready === 1'b0);
        #10000 bias_ok_n = 0;
        #20000;
        check("ready_low_after_return_clock_stopped", ready === 1'b0);

        // the controller restarts the clock
        run_to_ready(100);
        check("rerun_passes_off", went_off === 1'b1);
        check("rerun_is_whole", ready === 1'b1 && cycles_to_ready >= WHOLE);

        // loss of bias_ok in SETTLE, clock stopped
        pd = 1;
        #1000 pd = 0;
        cycles_to_ready = 0;
        while (fol_en !== 1'b1 && cycles_to_ready < 100) begin
            tick(1);
            cycles_to_ready = cycles_to_ready + 1;
        end
        tick(5);
        #3000 bias_ok_n = 1;
        #10000 bias_ok_n = 0;
        #10000;
        run_to_ready(100);
        check("settle_loss_passes_off", went_off === 1'b1);
        check("settle_loss_rerun_is_whole", ready === 1'b1 && cycles_to_ready >= WHOLE);

        // a pulse shorter than a clock period, between edges, in READY
        #200 bias_ok_n = 1;
        #1;
        check("short_loss_clears_ready", ready === 1'b0);
        #100 bias_ok_n = 0;
        run_to_ready(100);
        check("short_loss_passes_off", went_off === 1'b1);
        check("short_loss_rerun_is_whole", ready === 1'b1 && cycles_to_ready >= WHOLE);

        // bias_ok lost for good, clock running
        bias_ok_n = 1;
        #1;
        run_to_ready(100);
        check("no_ready_while_bias_ok_lost", ready === 1'b0);

        // calibrating wake-ups, from SIGN of the stand-in and stuck low
        bias_ok_n = 0;
        pd = 1;
        cal = 1;
        trim_in = 6'd3;
        sign_follows = 1;
        #1000 pd = 0;
        run_to_ready(400);
        check("search_finds_word", ready === 1'b1 && cal_fail === 1'b0
              && trim_out === 6'd11 && trim === 6'd11);
        pd = 1;
        sign_follows = 0;
        sign = 0;
        #1000 pd = 0;
        run_to_ready(400);
        check("search_stuck_fails", ready === 1'b1 && cal_fail === 1'b1
              && trim_out === 6'd3 && trim === 6'd3);

        // READY never high while bias_ok_n is high
        $display("CHECK ready_never_with_bias_ok_n %0s violations=%0d",
                 violations == 0 ? "PASS" : "FAIL", violations);
        $display("BENCH DONE");
        $finish;
    end
endmodule
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# Bus connections of the bench: whole buses on the RTL, and one bit a port
# on the netlist, whose ports Yosys has split as NAME_N_.
proc seq_buses {split} {
    set connections {}
    foreach bus {trim_in trim trim_out} {
        if {$split} {
            for {set bit 0} {$bit < 6} {incr bit} {
                lappend connections [format {.%s_%d_(%s[%d])} $bus $bit $bus $bit]
            }
        } else {
            lappend connections [format {.%s(%s)} $bus $bus]
        }
    }
    return [join $connections ", "]
}

proc seq_run {name sources {split 0}} {
    global seq_folder seq_bench seq_whole
    set bench [file join $seq_folder bench.v]
    set out [open $bench w]
    puts -nonewline $out [string map [list WHOLE $seq_whole BUSES [seq_buses $split]] $seq_bench]
    close $out
    set image [file join $seq_folder $name.vvp]
    set log   [file join $seq_folder $name.log]
    file delete -force $image
    set results [dict create]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources $bench >& $log}]} {
        dict set results bench "FAIL: did not compile, see $log"
        return $results
    }
    catch {exec vvp -n $image >>& $log}
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^CHECK (\S+) (PASS|FAIL)(.*)$} $line -> check verdict detail]} {
            dict set results $check "$verdict[string trimright $detail]"
        }
    }
    if {![string match "*BENCH DONE*" $text]} {
        dict set results bench "FAIL: did not finish, see $log"
    }
    return $results
}

proc seq_expect_pass {name results} {
    if {[dict size $results] == 0} {
        report "seq $name" 0 "no check ran"
        return
    }
    dict for {check verdict} $results {
        report "seq $name $check" [string match PASS* $verdict] $verdict
    }
}

# ----------------------------------------------------------------------------
# Synthesised netlist and RTL
# ----------------------------------------------------------------------------
if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
    report "seq icarus found" 0 "iverilog or vvp not found: the sequencer checks cannot run"
} else {
    if {![file exists $seq_netlist]} {
        report "seq netlist" 0 "$seq_netlist missing; run make seq"
    } else {
        seq_expect_pass netlist [seq_run netlist [list $seq_netlist \
            [file join $seq_models sg13g2_udp.v] [file join $seq_models sg13g2_stdcell.v]] 1]
    }
    seq_expect_pass rtl [seq_run rtl [list [file join $seq_root rtl seq.sv]]]

# ----------------------------------------------------------------------------
# Planted bug: no asynchronous clear
# ----------------------------------------------------------------------------
    set seq_copy [file join $seq_folder planted]
    file delete -force $seq_copy
    file mkdir [file join $seq_copy rtl]
    file copy [file join $seq_root rtl seq.sv] [file join $seq_copy rtl seq.sv]
    set seq_patch [file join $seq_root tests faults seq_no_async_clear.patch]
    if {[catch {exec patch -d $seq_copy -p1 -i $seq_patch} seq_message]} {
        report "seq planted copy made" 0 "tests/faults/seq_no_async_clear.patch does not apply: $seq_message"
    } else {
        set seq_planted [file join $seq_copy rtl seq.sv]
        set seq_results [seq_run planted [list $seq_planted]]
        set seq_caught [expr {[dict exists $seq_results ready_falls_at_once]
                          && [string match FAIL* [dict get $seq_results ready_falls_at_once]]
                          && ![dict exists $seq_results bench]}]
        report "seq planted copy without the asynchronous clear fails" $seq_caught \
            "ready_falls_at_once: [expr {[dict exists $seq_results ready_falls_at_once] ? [dict get $seq_results ready_falls_at_once] : {not run}}]"
    }
}

# ----------------------------------------------------------------------------
# Netlist paths of bias_ok_n
# ----------------------------------------------------------------------------
# bias_ok_n may reach a D pin only through the two-flop synchroniser; every
# other path must end on RESET_B pins alone, through gates that feed nothing
# else. Cells are read as {type pins}.
proc seq_cells_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\s+} $text { } text
    set cells {}
    foreach {all type name body} [regexp -all -inline {(sg13g2_\w+) (\S+) \(([^;]*)\) ?;} $text] {
        set pins [dict create]
        foreach {whole pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            dict set pins $pin [string trim $net]
        }
        lappend cells [list $type $pins]
    }
    return $cells
}

# the readers of a net, as {type pin output}
proc seq_readers {cells net} {
    set found {}
    foreach cell $cells {
        lassign $cell type pins
        dict for {pin value} $pins {
            if {$value eq $net && $pin ni {Y X Q L_HI L_LO}} {
                set output [lindex [dict filter $pins key Y X Q] 1]
                lappend found [list $type $pin $output]
            }
        }
    }
    return $found
}

proc seq_reset_only {cells net depth} {
    if {$depth > 4} { return 0 }
    set readers [seq_readers $cells $net]
    if {[llength $readers] == 0} { return 0 }
    foreach reader $readers {
        lassign $reader type pin output
        if {[string match sg13g2_dfr* $type]} {
            if {$pin ne "RESET_B"} { return 0 }
        } elseif {![seq_reset_only $cells $output [expr {$depth + 1}]]} {
            return 0
        }
    }
    return 1
}

proc seq_flop_d {cells net} {
    set readers [seq_readers $cells $net]
    if {[llength $readers] != 1} { return "" }
    lassign [lindex $readers 0] type pin output
    if {![string match sg13g2_dfr* $type] || $pin ne "D"} { return "" }
    return $output
}

proc seq_paths {cells net} {
    set synchronisers 0
    foreach reader [seq_readers $cells $net] {
        lassign $reader type pin output
        set start $output
        if {[string match sg13g2_inv* $type]} {
            set first [seq_flop_d $cells $output]
        } elseif {[string match sg13g2_dfr* $type] && $pin eq "D"} {
            set first $output
        } else {
            set first ""
        }
        if {$first ne "" && [seq_flop_d $cells $first] ne ""} {
            incr synchronisers
        } elseif {[string match sg13g2_dfr* $type] && $pin eq "RESET_B"} {
            continue
        } elseif {[string match sg13g2_dfr* $type] || ![seq_reset_only $cells $start 0]} {
            return "$type pin $pin reaches logic other than a reset"
        }
    }
    if {$synchronisers != 1} { return "$synchronisers two-flop synchronisers" }
    return ""
}

if {[catch {seq_cells_of $seq_netlist} seq_cells]} {
    report "seq netlist read" 0 $seq_cells
} else {
    set seq_problem [seq_paths $seq_cells bias_ok_n]
    report "seq bias_ok_n reaches D only through two flops, else resets" [expr {$seq_problem eq ""}] $seq_problem
    set seq_planted_cells [concat $seq_cells [list [list sg13g2_nand2_1 [dict create A bias_ok_n B state_0_ Y planted]]]]
    report "seq path check finds a direct use of bias_ok_n" [expr {[seq_paths $seq_planted_cells bias_ok_n] ne ""}] "not found"
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
report_end seq $seq_mark
