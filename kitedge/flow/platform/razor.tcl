# Yosys (ORFS SYNTH_CANONICALIZE_TCL): Razor II insertion for registers marked (* razor *).
#
#   KITEDGE_RAZOR = rz2dff   every marked flop bit -> kitedge_RZ2DFF (own detection clock)
#                   rz2dffs  every marked flop bit -> kitedge_RZ2DFFS, one kitedge_DCGEN per
#                            group of at most 8 of them (DCGEN is sized to drive 8)
#                   none     no change
#
# The stage error: the ERR outputs are ORed by a tree of library cells (OR4 for groups of
# four, NOR2+INV for two, NOR2+INV+NAND2 for three) into kitedge_ERRSYNC, whose ERR_OUT
# becomes a new top-level output port KITEDGE_RAZOR_ERR_PORT (default stage_err).
#
# How (all Yosys):
#   1. proc; attrmvcp moves the razor attribute from the register wires to their $dff cells
#   2. only plain positive-edge $dff may carry it (no enable/reset/negative clock): error
#   3. expose -evert-dff on the marked register wires removes those flops from the design
#      and turns each into ports <reg>.d (output, the D logic), <reg>.q (input, what Q
#      drove), <reg>.c (output, the clock)
#   4. the design is renamed <top>_razor_core and a wrapper <top> is read from Verilog that
#      Tcl writes from `portlist`: the core, one Razor cell per exposed bit between .d and
#      .q, the DCGENs, the OR tree and the ERRSYNC. synth -flatten later dissolves the core.
set top $::env(DESIGN_NAME)
set mode [expr {[info exists ::env(KITEDGE_RAZOR)] ? $::env(KITEDGE_RAZOR) : "none"}]
set errport [expr {[info exists ::env(KITEDGE_RAZOR_ERR_PORT)] ? $::env(KITEDGE_RAZOR_ERR_PORT) : "stage_err"}]
if { $mode eq "none" } { return }
if { $mode ni {rz2dff rz2dffs} } { error "KITEDGE_RAZOR=$mode: expected none, rz2dff or rz2dffs" }

proc ports_of { mod } {
  # portlist lines: "input [7:0] a" -> list of {dir width name}
  set out {}
  foreach l [split [tee -q -s result.string portlist $mod] "\n"] {
    if { [regexp {^\s*(input|output|inout)\s+\[(\d+):(\d+)\]\s+(\S+)\s*$} $l -> dir hi lo name] } {
      lappend out [list $dir [expr {$hi - $lo + 1}] $name]
    }
  }
  return $out
}
proc vname { n } {
  # Verilog identifier; exposed ports carry a dot (y.d) -> escaped identifier
  if { [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n] } { return $n }
  return "\\$n "
}

yosys proc
yosys attrmvcp -purge -attr razor
set marked [tee -q -s result.string select -list $top/a:razor $top/c:* %i]
set plain  [tee -q -s result.string select -list $top/a:razor $top/t:\$dff %i]
set marked [lsort [split [string trim $marked] "\n"]]
set plain  [lsort [split [string trim $plain] "\n"]]
if { [llength $marked] == 0 } { error "razor: no register of $top carries (* razor *)" }
if { $marked ne $plain } {
  error "razor: only plain positive-edge flops can become Razor flops; marked but not \$dff: [lsearch -all -inline -not -exact $marked {*}$plain]"
}
foreach c $marked {
  set cn [lindex [split $c /] 1]
  if { [rtlil::get_param -uint $top $cn CLK_POLARITY] != 1 } { error "razor: $c is clocked on the falling edge" }
}
set before [ports_of $top]
# one clock for all Razor flops, a top-level input (ERRSYNC and the DCGENs use it too)
set clks [tee -q -s result.string select -list $top/a:razor %x:+\$dff\[CLK\] $top/w:* %i]
set clks [lsort -unique [lmap c [split [string trim $clks] "\n"] {lindex [split $c /] 1}]]
set inputs [lmap p $before {expr {[lindex $p 0] eq "input" ? [lindex $p 2] : [continue]}}]
if { [llength $clks] != 1 || [lindex $clks 0] ni $inputs } {
  error "razor: the marked flops must share one clock that is a top-level input (found: $clks)"
}
set clk [lindex $clks 0]
# the wires the marked flops drive (Q side)
# -purge: one wire per flop output (a register that drives a port is renamed to the port)
yosys opt_clean -purge $top
yosys expose -evert-dff $top/a:razor %x:+\$dff\[Q\]
yosys opt_clean $top
set after [ports_of $top]
yosys rename $top ${top}_razor_core

# exposed registers: <reg>.d / <reg>.q / <reg>.c
set regs {}
foreach p $after {
  lassign $p dir w name
  if { [regexp {^(.*)\.d$} $name -> r] } { lappend regs [list $r $w] }
}
if { [llength $regs] == 0 } { error "razor: expose -evert-dff exposed no register" }

set v {}
set hdr {}
foreach p $before { lappend hdr [vname [lindex $p 2]] }
lappend hdr $errport
lappend v "module $top ([join $hdr {, }]);"
foreach p $before {
  lassign $p dir w name
  lappend v "  $dir [expr {$w > 1 ? "\[[expr {$w-1}]:0\] " : ""}][vname $name];"
}
lappend v "  output $errport;"
set conns {}
foreach p $before { set n [vname [lindex $p 2]]; lappend conns ".$n\($n\)" }
set bits {}
set k 0
foreach r $regs {
  lassign $r name w
  lappend v "  wire \[[expr {$w-1}]:0\] rz_d$k, rz_q$k;"
  lappend v "  wire rz_c$k;"
  lappend conns ".[vname $name.d](rz_d$k)" ".[vname $name.q](rz_q$k)" ".[vname $name.c](rz_c$k)"
  for { set i 0 } { $i < $w } { incr i } { lappend bits [list "rz_d$k\[$i\]" "rz_q$k\[$i\]" [vname $clk] "${name}_$i"] }
  incr k
}
lappend v "  ${top}_razor_core core ([join $conns {, }]);"
set n [llength $bits]
lappend v "  wire \[[expr {$n-1}]:0\] rz_err;"
set clk0 [lindex $bits 0 2]
if { $mode eq "rz2dff" } {
  set i 0
  foreach b $bits {
    lassign $b d q c tag
    lappend v "  kitedge_RZ2DFF rz_$i (.D($d), .CLK($c), .Q($q), .ERR(rz_err\[$i\]));"
    incr i
  }
} else {
  # balanced groups of <= 8 on one clock each (DCGEN's stated fan-out)
  set ngroups [expr {($n + 7) / 8}]
  set i 0
  for { set g 0 } { $g < $ngroups } { incr g } {
    set lo [expr {$g * $n / $ngroups}]
    set hi [expr {($g + 1) * $n / $ngroups}]
    set c [lindex $bits $lo 2]
    lappend v "  wire rz_dc$g;"
    lappend v "  kitedge_DCGEN rz_dcgen_$g (.CLK($c), .DC(rz_dc$g));"
    for { set j $lo } { $j < $hi } { incr j } {
      lassign [lindex $bits $j] d q cj tag
      if { $cj ne $c } { error "razor: DCGEN group $g mixes clocks" }
      lappend v "  kitedge_RZ2DFFS rz_$j (.D($d), .CLK($c), .DC(rz_dc$g), .Q($q), .ERR(rz_err\[$j\]));"
    }
  }
}
# OR tree
set sigs {}
for { set i 0 } { $i < $n } { incr i } { lappend sigs "rz_err\[$i\]" }
set t 0
while { [llength $sigs] > 1 } {
  set next {}
  for { set i 0 } { $i < [llength $sigs] } { incr i 4 } {
    set g [lrange $sigs $i [expr {$i + 3}]]
    set o "rz_or$t"
    switch [llength $g] {
      4 { lappend v "  wire $o;" "  kitedge_OR4 rz_t$t (.A([lindex $g 0]), .B([lindex $g 1]), .C([lindex $g 2]), .D([lindex $g 3]), .X($o));" }
      3 { lappend v "  wire $o, ${o}_n, ${o}_i;" \
            "  kitedge_NOR2 rz_t${t}_n (.A([lindex $g 0]), .B([lindex $g 1]), .Y(${o}_n));" \
            "  kitedge_INV_X1 rz_t${t}_i (.A([lindex $g 2]), .Y(${o}_i));" \
            "  kitedge_NAND2 rz_t$t (.A(${o}_n), .B(${o}_i), .Y($o));" }
      2 { lappend v "  wire $o, ${o}_n;" \
            "  kitedge_NOR2 rz_t${t}_n (.A([lindex $g 0]), .B([lindex $g 1]), .Y(${o}_n));" \
            "  kitedge_INV_X1 rz_t$t (.A(${o}_n), .Y($o));" }
      1 { set o [lindex $g 0] }
    }
    lappend next $o
    incr t
  }
  set sigs $next
}
lappend v "  kitedge_ERRSYNC rz_errsync (.ERR_IN([lindex $sigs 0]), .CLK($clk0), .ERR_OUT($errport));"
lappend v "endmodule"
set vf $::env(RESULTS_DIR)/razor_wrapper.v
set fh [open $vf w]
puts $fh "// written by kitedge/flow/platform/razor.tcl (KITEDGE_RAZOR=$mode): $n Razor flops"
puts $fh [join $v "\n"]
close $fh
yosys read_verilog -sv $vf
yosys hierarchy -check -top $top
puts "razor: $mode, $n flops ([join [lmap r $regs {lindex $r 0}] {, }]), stage error on $errport"
