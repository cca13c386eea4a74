# rastel__dffs_2 layout: static positive-edge D flip-flop with asynchronous
# active-low set SET_B, double output drive (see notes.md). Drawn by the
# rastel__dffs_1 script with two output fingers (G9, G12o, tied by a poly bar
# across the Q column) and the slave inverter's pfet widened to wp7 (it
# drives both fingers), as rastel__dff_2 is to rastel__dff_1.
namespace eval rastel::cell {
    variable nout 2
    variable wp7  0.63
}
source [file join [file dirname [file normalize [info script]]] .. rastel__dffs_1 rastel__dffs_1.tcl]
