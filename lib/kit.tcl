# Kit layer access. A lab names a kit only by its key (sky130A, ihp-sg13g2);
# every path, device name, supply and corner comes from kits/<key>.tcl.
namespace eval kit {
    variable defs [dict create]
    variable current ""
}

# A kit file is a dict of items; lines starting with # are comments.
proc kit::define {key body} {
    variable defs
    namespace eval ::kit::$key {}
    set clean {}
    foreach line [split $body \n] {
        if {![string match "#*" [string trim $line]]} { append clean $line \n }
    }
    dict set defs $key [dict create {*}$clean]
}

# Add items to a kit defined above in the same file (a later section, e.g. the
# layout items); an item already defined is an error, never a silent override.
proc kit::extend {key body} {
    variable defs
    set clean {}
    foreach line [split $body \n] {
        if {![string match "#*" [string trim $line]]} { append clean $line \n }
    }
    dict for {k v} [dict create {*}$clean] {
        if {[dict exists $defs $key $k]} { error "kit $key: item '$k' is defined twice" }
        dict set defs $key $k $v
    }
}

proc kit::known {} {
    set keys {}
    foreach f [lsort [glob -nocomplain -directory [file join $::rp::root kits] *.tcl]] {
        lappend keys [file rootname [file tail $f]]
    }
    return $keys
}

# Load a kit and check it is installed. Missing kit -> named error KIT_MISSING.
proc kit::load {key} {
    variable defs
    variable current
    if {$key ni [kit::known]} {
        rp::fail BAD_INPUT "unknown kit '$key' (known: [join [kit::known] {, }])"
    }
    if {![dict exists $defs $key]} {
        source [file join $::rp::root kits $key.tcl]
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        rp::fail KIT_MISSING "PDK_ROOT is not set; the kits live under \$PDK_ROOT/<kit>"
    }
    set dir [file join $::env(PDK_ROOT) $key]
    if {![file isdirectory $dir]} {
        rp::fail KIT_MISSING "kit $key not found at $dir"
    }
    set current $key
    foreach item {model_lib spiceinit xschemrc} {
        set p [kit::path $item]
        if {![file exists $p]} {
            rp::fail KIT_MISSING "kit $key is incomplete: $item ($p) not found"
        }
    }
    return $key
}

proc kit::key {} {
    variable current
    if {$current eq ""} { rp::fail BAD_INPUT "no kit loaded" }
    return $current
}

proc kit::get {item} {
    variable defs
    set d [dict get $defs [kit::key]]
    if {![dict exists $d $item]} { rp::fail BAD_INPUT "kit [kit::key] has no '$item'" }
    return [dict get $d $item]
}

proc kit::root {} { file join $::env(PDK_ROOT) [kit::key] }

# Absolute path of a kit file item; the model lib of SG13G2 is found on the
# .spiceinit source path, so a bare file name is resolved in its models folder.
proc kit::path {item} {
    set rel [kit::get $item]
    if {[file pathtype $rel] eq "absolute"} { return $rel }
    set p [file join [kit::root] $rel]
    if {![file exists $p] && $item eq "model_lib"} {
        set p [file join [kit::root] libs.tech ngspice models $rel]
    }
    return $p
}

proc kit::vdd_v {} { kit::get vdd_v }

# The .lib line for a process corner; mismatch 1 selects the per-device mismatch section.
proc kit::model_line {corner {mismatch 0}} {
    set table [kit::get [expr {$mismatch ? "mm_corners" : "corners"}]]
    if {![dict exists $table $corner]} {
        rp::fail BAD_INPUT "kit [kit::key] has no corner '$corner' (has: [dict keys $table])"
    }
    set lib [kit::get model_lib]
    if {[file pathtype $lib] ne "absolute" && [string first / $lib] >= 0} { set lib [kit::path model_lib] }
    format [kit::get model_fmt] $lib [dict get $table $corner]
}

proc kit::corners {} { dict keys [kit::get corners] }

# Prepare a run folder: the kit's spice init file goes beside the deck as .spiceinit,
# with one line added: one model-evaluation thread. ngspice's OpenMP threads (two by
# default, whatever OMP_NUM_THREADS says) spin while they wait for each other; with
# more simulators than cores (two test files side by side on two cores) a run then
# burns twenty times its CPU time. The labs run simulators side by side instead.
proc kit::prepare_run_dir {dir} {
    file mkdir $dir
    rp::write_file [file join $dir .spiceinit] "[rp::read_file [kit::path spiceinit]]\n[kit::one_thread_line]\n"
    return $dir
}
proc kit::one_thread_line {} { return "set num_threads=1" }

# Environment the simulator needs for this kit (PDK for SG13G2's .spiceinit).
proc kit::spice_env {} {
    set e [dict create PDK_ROOT $::env(PDK_ROOT)]
    foreach {k v} [kit::get spice_env] { dict set e $k $v }
    return $e
}

proc kit::device {type name d g s b w_um l_um} {
    if {$type ni {n p}} { rp::fail BAD_INPUT "device type must be n or p, got '$type'" }
    ::kit::[kit::key]::device $type $name $d $g $s $b $w_um $l_um
}

# xschem symbol of a kit device, for generated schematics and documentation.
proc kit::xschem_lib_path {} {
    file join [kit::root] libs.tech xschem
}

# Parse one netlisted kit device line: {inst type w_um l_um} or "" if not a fet.
proc kit::parse_device {line} {
    if {![regexp -nocase {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$} $line -> inst model params]} { return "" }
    if {[string match *[kit::get nmos] $model]} { set t n } elseif {[string match *[kit::get pmos] $model]} { set t p } else { return "" }
    foreach {key var} {w w l l} {
        if {![regexp -nocase "\\m${key}=(\[0-9.eE+-\]+)(u?)" $params -> v u]} { return "" }
        if {$u ne ""} {
            set $var $v
        } else {
            set $var [expr {$v / ([kit::get unit_scale] == 1 ? 1.0 : 1e-6)}]
        }
    }
    list $inst $t [expr {double($w)}] [expr {double($l)}]
}
