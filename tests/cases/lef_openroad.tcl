# Read the kit's technology LEF and a macro LEF in OpenROAD

foreach name {TECH_LEF MACRO_LEF} {
    if {![info exists ::env($name)]} {
        puts "lef_openroad: $name is not set"
        exit 2
    }
}
read_lef $::env(TECH_LEF)
read_lef $::env(MACRO_LEF)

# print every macro of the macro's library with its size and pins
set found 0
foreach library [[ord::get_db] getLibs] {
    if {[$library getName] eq [file rootname [file tail $::env(TECH_LEF)]]} {
        continue
    }
    foreach master [$library getMasters] {
        set found 1
        set width [expr {[$master getWidth] / double([$library getDbUnitsPerMicron])}]
        set height [expr {[$master getHeight] / double([$library getDbUnitsPerMicron])}]
        puts [format "macro %s class %s size %.3f by %.3f" [$master getName] [$master getType] $width $height]
        foreach terminal [$master getMTerms] {
            puts [format "pin %s %s %s" [$terminal getName] [$terminal getIoType] [$terminal getSigType]]
        }
    }
}
if {!$found} {
    puts "lef_openroad: no macro was read from $::env(MACRO_LEF)"
    exit 1
}
