# kit generators for each variant in build/layout/devices.txt (cell name, generator, w, l),
# one gds file a variant

set folder build/layout/devices
set list [open build/layout/devices.txt]
drc off

while {[gets $list line] >= 0} {
    lassign $line name generator w l
    load $name -force
    set parameters [sky130::sky130_fd_pr__${generator}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    # no guard ring, since layout/quantizer.py draws one tap strip for each group of fingers
    dict set parameters guard 0

    # one finger with its gate contact below, so that drains and sources leave upward
    if {[string match *fet* $generator]} {
        dict set parameters nf 1
        dict set parameters topc 0
        dict set parameters botc 1
    }

    box 0 0 0 0
    sky130::sky130_fd_pr__${generator}_draw $parameters
    gds write $folder/$name.gds
}

close $list
quit -noprompt
