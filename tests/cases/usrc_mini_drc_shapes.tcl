# usrc_mini_drc_shapes.tcl: DELIBERATE TEST FAULTS (planted) for tests/test_drc_groups.tcl,
# which writes them. Each case adds Metal1 (8/0) polygons to a COPY of usrc_mini's ok GDS
# (build/usrc_mini/layout/ok), 20 um right of the cell's bounding box, on its bottom edge;
# points in nm from there. Nothing else changes; the cell's own layout never has them.
#   offgrid  a 2.001 x 2 um box: its right edge 1 nm off the kit's 5 nm drawing grid
#            -> the kit's full deck gives metal1_drw_Offgrid alone
#   angle    a pentagon whose sloped edge runs at 56.3 degrees (every vertex on grid, no
#            acute corner, wide everywhere) -> metal1_drw_Angle45 alone
#   twins    the just-inside twins, 20 um apart: the 2 x 2 um box on grid, and the pentagon
#            with its sloped edge at 45 degrees -> no violation
# name     want                 shapes {layer datatype {x y ...}} ...
set drc_shapes {
    offgrid  metal1_drw_Offgrid {{8 0 {0 0 2001 0 2001 2000 0 2000}}}
    angle    metal1_drw_Angle45 {{8 0 {0 0 4000 0 4000 2000 1000 2000 0 500}}}
    twins    pass               {{8 0 {0 0 2000 0 2000 2000 0 2000}}
                                 {8 0 {22000 0 26000 0 26000 2000 23500 2000 22000 500}}}
}
