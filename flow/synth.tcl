# ----------------------------------------------------------------------------
# synth.tcl    Yosys synthesis of nelo blocks
# ----------------------------------------------------------------------------

yosys -import

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr "synth: $message"
    exit 1
}

# Yosys ends the process on a syntax error before a catch can name the file,
# so each input is first read by a child Yosys of its own.
proc try_read {kind path command} {
    if {[catch {exec [env_or YOSYS yosys] -q -p "$command $path" 2>@1} output]} {
        set lines  [split [string trim $output] "\n"]
        set found  [lsearch -inline $lines *ERROR*]
        set reason [string trim [expr {$found ne "" ? $found : [lindex $lines 0]}]]
        fail "$kind file $path could not be read ($reason)"
    }
}

# ---------------------------------------------------------------- inputs ---

set build   [env_or BUILD   build]
set design  [env_or DESIGN  nelo_ctrl]
set rtl     [env_or RTL     flow/rtl/$design.v]
set liberty [env_or LIBERTY $build/lib/nelo_tt_3p30V_25C.lib]
set cells   [env_or CELLS   {}]
set out     [env_or NETLIST $build/block/$design.v]

foreach {kind path} [list RTL $rtl Liberty $liberty] {
    if {![file isfile $path]} {
        fail "$kind file $path not found"
    }
}
if {$cells eq ""} {
    fail "CELLS names no cell"
}

# ABC would take the LECTOR cells and their Iso-LCT variants for any plain
# gate of the same function, so they are barred and only placed by hand.
set dont_use {}
foreach cell $cells {
    if {[regexp {_lci?_} $cell]} {
        lappend dont_use -dont_use $cell
    }
}

# ------------------------------------------------------------------ read ---

try_read Liberty $liberty {read_liberty -lib}
try_read RTL     $rtl     read_verilog
read_liberty -lib $liberty
read_verilog $rtl
if {[catch {hierarchy -check -top $design}]} {
    fail "RTL file $rtl lacks module $design"
}

# ------------------------------------------------------------ synthesis ---

synth -top $design -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean

# ------------------------------------------------------------ constants ---

hilomap -hicell nelo_tiehi L_HI -locell nelo_tielo L_LO
opt_clean -purge
insbuf -buf nelo_buf_2 A X

# ---------------------------------------------------------------- output ---

if {[catch {check -assert -mapped}]} {
    fail "$design keeps unmapped or undriven logic after mapping"
}
stat -liberty $liberty
file mkdir [file dirname $out]
write_verilog -noattr -noexpr -nohex -nodec $out
