# nac130 block: floorplan, taps, power, bias straps, placement, routing, views.
# Plain OpenROAD (openroad -exit src/nac130/block/flow.tcl); inputs from the environment
# (set by nac130.block.flow): TLEF CELL_LEF LIB_TT VERILOG TOP OUT RCX UTIL TAP_CELL
# FILL_CELLS SITE BIAS_PINS (1: block pins RFN/RFP; 0: bias cells feed them).
# No step draws random numbers: pins are placed by matching after the first
# global placement, and detailed_route keeps its default order (no -or_seed).
foreach v {TLEF CELL_LEF LIB_TT VERILOG TOP OUT RCX UTIL TAP_CELL FILL_CELLS SITE BIAS_PINS
           TAP_DISTANCE RFN_Y RFP_Y} {
  if {![info exists ::env($v)]} { puts "BLOCK_ERROR missing env $v"; exit 1 }
  set $v $::env($v)
}

set_thread_count [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 2}]
proc stage {name} { puts "BLOCK_STAGE $name [clock milliseconds]" }
stage start
read_lef $TLEF
read_lef $CELL_LEF
read_liberty $LIB_TT
read_verilog $VERILOG
link_design $TOP
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]

# -- floorplan: rows of the library's site, core kept clear of the die edge
initialize_floorplan -utilization $UTIL -aspect_ratio 1.0 -core_space 6.0 -site $SITE
# tracks as sky130: li1/met2 x on the 0.46 site grid, met1 y on 0.34
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

stage {taps}
# -- taps: a tap at both ends of every row (the bias strap columns) and every
# TAP_DISTANCE um in a checkerboard (tap-to-tap in a row <= 2 x TAP_DISTANCE)
tapcell -distance $TAP_DISTANCE -tapcell_master $TAP_CELL -endcap_master $TAP_CELL

stage {supplies}
# -- supplies: VPWR/VGND (wells too) and the bias nets, special so the
# signal router leaves them (and their met2 tracks) alone
foreach n {RFN RFP} {
  set net [odb::dbNet_create $block $n]
  $net setSpecial
  $net setSigType ANALOG
}
add_global_connection -net VPWR -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VGND -pin_pattern {^(VGND|VNB)$} -ground
add_global_connection -net RFN -pin_pattern {^RFN$}
add_global_connection -net RFP -pin_pattern {^RFP$}
global_connect

set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set cw [expr {([$core xMax] - [$core xMin]) / double($dbu)}]
proc um_ {x} { return [expr {int(round($x * [[ord::get_db_block] getDbUnitsPerMicron]))}] }
# met4 straps clear of the end-cap columns that carry the bias straps
set pitch [expr {0.92 * max(11, round($cw / 3.0 / 0.92))}]
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch $pitch -offset [expr {0.92 * round($pitch / 2.0 / 0.92)}] \
  -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen
# a met4 strap over an end-cap column drops its met1-met4 via stack (met3
# pad 1.6 wide) onto the RFN/RFP met3 strap there: bias shorted to a supply.
# Checked on what pdngen drew (both nets), before anything else is built.
set tapw_um [expr {[[[ord::get_db] findMaster $TAP_CELL] getWidth] / double($dbu)}]
foreach n {VPWR VGND} {
  foreach sw [[$block findNet $n] getSWires] {
    foreach b [$sw getWires] {
      if {[$b isVia] || [[$b getTechLayer] getName] ne "met4"} { continue }
      if {[$b xMin] < [$core xMin] + [um_ [expr {$tapw_um + 0.3}]] || [$b xMax] > [$core xMax] - [um_ [expr {$tapw_um + 0.3}]]} {
        puts "BLOCK_ERROR $n met4 strap x [expr {[$b xMin] / double($dbu)}]..[expr {[$b xMax] / double($dbu)}] over an end-cap bias column"
        exit 1
      }
    }
  }
}

stage {bias}
# -- bias straps: the rows' met2 RFN/RFP tracks meet a vertical met3 strap in
# the left (RFN) and right (RFP) end-cap column, one via2 per row
proc um {x} { return [expr {int(round($x * [[ord::get_db_block] getDbUnitsPerMicron]))}] }
set via [$tech findVia M2M3_PR]
set m3 [$tech findLayer met3]
set die [$block getDieArea]
set tapw [[[ord::get_db] findMaster $TAP_CELL] getWidth]
set rows [$block getRows]
set ys {}
foreach r $rows { lappend ys [[$r getBBox] yMin] [[$r getBBox] yMax] }
set rowy0 [tcl::mathfunc::min {*}$ys]
set rowy1 [tcl::mathfunc::max {*}$ys]
foreach {name track x} [list \
    RFN $RFN_Y [expr {[$core xMin] + $tapw / 2}] \
    RFP $RFP_Y [expr {[$core xMax] - $tapw / 2}]] {
  set net [$block findNet $name]
  set sw [odb::dbSWire_create $net ROUTED]
  set cys {}
  foreach r $rows {
    set y0 [[$r getBBox] yMin]
    if {[$r getOrient] eq "MX"} {
      set cy [expr {$y0 + [um 4.08] - [um $track]}]
    } else {
      set cy [expr {$y0 + [um $track]}]
    }
    lappend cys $cy
    odb::dbSBox_create $sw $via $x $cy STRIPE
  }
  set hw [um 0.17]
  set top [expr {$BIAS_PINS ? [$die yMax] : [tcl::mathfunc::max {*}$cys] + $hw}]
  odb::dbSBox_create $sw $m3 [expr {$x - $hw}] [expr {[tcl::mathfunc::min {*}$cys] - $hw}] \
    [expr {$x + $hw}] $top STRIPE
  if {$BIAS_PINS} {
    set bt [odb::dbBTerm_create $net $name]
    $bt setIoType INPUT
    $bt setSigType ANALOG
    set bp [odb::dbBPin_create $bt]
    $bp setPlacementStatus FIRM
    odb::dbBox_create $bp $m3 [expr {$x - $hw}] [expr {[$die yMax] - [um 1.0]}] \
      [expr {$x + $hw}] [$die yMax]
  }
}

# met2 blockages over every row's bias tracks: the routers then treat them as
# fixed walls (as pins of a special net the detailed router only learns to
# avoid them after many iterations)
set m2 [$tech findLayer met2]
set hw [um 0.13]
foreach r $rows {
  set bb [$r getBBox]
  foreach track [list $RFN_Y $RFP_Y] {
    if {[$r getOrient] eq "MX"} {
      set cy [expr {[$bb yMin] + [um 4.08] - [um $track]}]
    } else {
      set cy [expr {[$bb yMin] + [um $track]}]
    }
    odb::dbObstruction_create $block $m2 [$bb xMin] [expr {$cy - $hw}] [$bb xMax] [expr {$cy + $hw}]
  }
}

stage {placement}
# -- placement
# (A random pin placement before this step was dropped: this OpenROAD calls
# -random and -random_seed obsolete and skips the command, PPL-0113.)
global_placement -skip_io -density [expr {$UTIL / 100.0 + 0.1}]
place_pins -hor_layers met3 -ver_layers met4 -corner_avoidance 4 -min_distance 2
global_placement -density [expr {$UTIL / 100.0 + 0.1}]
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement $FILL_CELLS
global_connect    ;# the fillers' supply and bias pins
check_placement -verbose

stage {routing}
# -- routing: signals on met1..met4 (li1 pins reached by mcon); the bias
# tracks are special-net met2 shapes, so met2 signal wires stay within a row
set_routing_layers -signal met1-met4
# met2 runs vertical but every row has two horizontal met2 bias tracks: no
# global met2 capacity (met2 only for short in-row hops of the detailed router)
set_global_routing_layer_adjustment met2 1.0
stage {global_route}
global_route -congestion_iterations 30
write_db $OUT/grt.odb
stage {detailed_route}
detailed_route -output_drc $OUT/route_drc.rpt -verbose 1
set nviol [detailed_route_num_drvs]
puts "BLOCK_DRT_VIOLATIONS $nviol"

stage {views}
# -- views
write_def $OUT/$TOP.def
write_verilog -include_pwr_gnd $OUT/${TOP}_pwr.v
write_verilog $OUT/${TOP}_routed.v
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $RCX
write_spef $OUT/$TOP.spef
report_design_area
puts "BLOCK_DIE [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]"
puts "BLOCK_CORE [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]"
puts "BLOCK_DONE"
