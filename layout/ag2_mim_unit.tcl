namespace eval ag2 {
    # Drawn sizes in internal units of 5 nm
    variable strap_width 200
    variable via3_surround 16
    variable cap_halo 90
    variable metal_halo 50
    variable landing_half 160
}

# The top plate leaves by a fourth-metal strap on the west edge and the bottom
# plate by the generator's via3 column, stretched into a strap on the east
# edge. Both straps run the full cell height, so units must not abut: the
# array leaves a gap between rows, which the MiM bottom plate spacing needs
# anyway.
#
# A band across the middle of the top plate carries no MiM contacts, so that
# a via4 can land anywhere along it; Magic does not stack via4 on a MiM cap
# contact. The capm area, and with it the capacitance, stays as it was.
proc ag2::mim_unit {name sizes} {
    variable strap_width
    variable via3_surround
    variable cap_halo
    variable metal_halo
    variable landing_half

    ag2::new_cell $name
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w [dict get $sizes w_um] l [dict get $sizes l_um] nx 1 ny 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

    lassign [ag2::extent mimcap] cx0 cy0 cx1 cy1
    lassign [ag2::extent mimcc] kx0 ky0 kx1 ky1
    lassign [ag2::extent m3] mx0 my0 mx1 my1
    lassign [ag2::extent via3] vx0 - vx1 -
    set y0 [expr {$cy0 - $cap_halo}]
    set y1 [expr {$cy1 + $cap_halo}]

    # via4 landing band
    set middle [expr {($cy0 + $cy1) / 2}]
    set band [list $kx0 [expr {$middle - $landing_half}] $kx1 [expr {$middle + $landing_half}]]
    box values {*}$band
    erase mimcc
    paint mimcap
    paint m4

    # straps
    set top [list $mx0 $y0 [expr {$mx0 + $strap_width}] $y1]
    set bottom [list [expr {$vx0 - $via3_surround}] $y0 [expr {$vx1 + $via3_surround}] $y1]
    ag2::rect m4 {*}$top
    ag2::rect m4 {*}$bottom
    ag2::pin top m4 {*}$top
    ag2::pin bot m4 {*}$bottom

    set east [expr {max($mx1, [lindex $bottom 2])}]
    set outline [list [expr {$mx0 - $metal_halo}] $y0 [expr {$east + $metal_halo}] $y1]
    ag2::write_cell $name $outline
    return [dict create capm [list $cx0 $cy0 $cx1 $cy1] m3 [list $mx0 $my0 $mx1 $my1] \
        band $band top $top bottom $bottom outline $outline]
}
