# adpole.tcl -- package adpole: loads one namespace per file.
package require Tcl 8.6
namespace eval adpole {
    variable dir [file dirname [file normalize [info script]]]
}
foreach f {util par tech bins ngspice lut mismatch spec device ivsolve ssm search block xschem oppoint bench layout plot report cli} {
    source [file join $adpole::dir $f.tcl]
}
package provide adpole 0.1
