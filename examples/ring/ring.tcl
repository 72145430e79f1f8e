# ---------------------------------------------------------------------------
# ring.tcl: ring section of kit and library cells in OpenROAD
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

set example_dir [file dirname [file normalize [info script]]]
set root        [file dirname [file dirname $example_dir]]
set platform    /opt/orfs/flow/platforms/ihp-sg13g2
if {[info exists ::env(PLATFORM_DIR)]} {
  set platform $::env(PLATFORM_DIR)
}
set kit_lef     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef

# ---------------------------------------------------------------------------
# Libraries and netlist
# ---------------------------------------------------------------------------

# Read the kit LEF before ours, because our cells use its site sg13g2_ioSite.
read_lef $platform/lef/sg13g2_tech.lef
read_lef $kit_lef
foreach path [lsort [glob $root/lef/rhio_*.lef]] {
  read_lef $path
}
read_lef $platform/lef/bondpad_70x70.lef

# link_design binds LEF-only masters (one ORD-2011 warning each), so no instance is built in odb.
read_verilog $example_dir/ring.v
link_design ring

# ---------------------------------------------------------------------------
# Die and I/O rows
# ---------------------------------------------------------------------------

set die_size        1200
set io_length       180
set bondpad_size    70
set sealring_offset 70
set io_offset       [expr {$bondpad_size + $sealring_offset}]

# The die is set in odb, because initialize_floorplan would also make core
# rows, which the ring does not use.
set block [ord::get_db_block]
set die   [ord::microns_to_dbu $die_size]
$block setDieArea [odb::new_Rect 0 0 $die $die]

make_fake_io_site -name IOLibSite  -width 1          -height $io_length
make_fake_io_site -name IOLibCSite -width $io_length -height $io_length

make_io_sites \
  -horizontal_site IOLibSite \
  -vertical_site IOLibSite \
  -corner_site IOLibCSite \
  -offset $io_offset

# ---------------------------------------------------------------------------
# Pads, corners and fill
# ---------------------------------------------------------------------------

# The gaps of 18, 26, 44, 18 and 54 um need every library filler width, and
# pad_data0 abuts the kit's pad_data1 with no gap.
foreach {instance location} {
  pad_iovdd  338
  pad_data0  444
  pad_data1  524
  pad_data2  648
  pad_iovss  746
} {
  place_pad -row IO_SOUTH -location $location $instance
}

place_corners sg13g2_Corner

set library_fill {rhio_filler_10 rhio_filler_5 rhio_filler_2 rhio_filler_1}
set kit_fill     {sg13g2_Filler10000 sg13g2_Filler4000 sg13g2_Filler2000
                  sg13g2_Filler1000 sg13g2_Filler400 sg13g2_Filler200}

place_io_fill -row IO_SOUTH {*}$library_fill
foreach row {IO_EAST IO_NORTH IO_WEST} {
  place_io_fill -row $row {*}$kit_fill
}

# ---------------------------------------------------------------------------
# Abutment
# ---------------------------------------------------------------------------

set supplies {iovdd iovss vdd vss}

foreach name $supplies {
  set seeded($name) [llength [[$block findNet $name] getITerms]]
}

connect_by_abutment

set figures {}
foreach name $supplies {
  set net [$block findNet $name]
  if {$net eq "NULL"} {
    error "net $name was removed by connect_by_abutment"
  }
  set cells 0
  foreach inst [$block getInsts] {
    if {[$inst findITerm $name] ne "NULL"} {
      incr cells
    }
  }
  set joined [expr {[llength [$net getITerms]] - $seeded($name)}]
  lappend figures "ring net $name cells $cells seeded $seeded($name) joined $joined"
}

# ---------------------------------------------------------------------------
# Bond pads
# ---------------------------------------------------------------------------

# place_bondpad hands its pattern to get_cells, which matches instance names,
# not masters, so the pads are selected here by master and passed by name.
set pads {}
foreach cell [get_cells -filter "ref_name =~ sg13g2_IOPad* || ref_name =~ rhio_inout_*" *] {
  lappend pads [get_full_name $cell]
}

set bondpad_y [expr {-double($bondpad_size)}]
place_bondpad -bond bondpad_70x70 -offset "5.0 $bondpad_y" $pads

proc touching {first second} {
  set a [$first getBBox]
  set b [$second getBBox]
  expr {[$a xMin] <= [$b xMax] && [$b xMin] <= [$a xMax]
        && [$a yMin] <= [$b yMax] && [$b yMin] <= [$a yMax]}
}

set bondpads {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "bondpad_70x70"} {
    lappend bondpads $inst
  }
}

foreach name $pads {
  set pad   [$block findInst $name]
  set bonds 0
  foreach bondpad $bondpads {
    if {[touching $pad $bondpad]} {
      incr bonds
    }
  }
  lappend figures "ring pad $name [[$pad getMaster] getName] bonds $bonds"
}
lappend figures "ring bondpads [llength $bondpads]"

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

remove_io_rows

if {[info exists ::env(RING_OUTPUT)]} {
  write_db  $::env(RING_OUTPUT)/ring.odb
  write_def $::env(RING_OUTPUT)/ring.def
}

foreach line $figures {
  puts $line
}
puts "ring end"
