cd /project/build/signoff/penrix/cells/lna_core && magic -dnull -noconsole extract.tcl
