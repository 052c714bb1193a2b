# Routing tracks on the standard cells' own grid: the site is 0.48 um wide and
# 3.78 um (9 x 0.42) tall, so Metal1 to Metal5 get 0.48 in x and 0.42 in y.
# The platform's tracks (0.48 and 0.42 alternating by layer, 3.48 in x on
# Metal5) miss that grid, which slows the detailed router.
# The top metals, used only by the power grid, keep the platform's pitches.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
