# One kit-generated transistor per design segment, written as GDS.
# Needs segment_list ({name model w l} for each segment) and gds_dir.

foreach segment $segment_list {
    lassign $segment name model w l

    # Gate contact on top only, so that source and drain can leave downwards
    # without crossing a gate bar
    load $name -silent
    box 0 0 0 0
    magic::gencell sky130::$model device w $w l $l m 1 nf 1 guard 0 \
        topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100

    select top cell
    gds write [file join $gds_dir $name.gds]
}

quit -noprompt
