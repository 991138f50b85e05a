# Routing tracks of the zuna_tally platform (generated from
# zunatally/pnr/templates/make_tracks.tcl). Horizontal layers on the
# @M1_PITCH@ um Metal1 pitch (@TRACKS@ tracks per @ROW_HEIGHT@ um row), vertical
# layers on the @M2_PITCH@ um site width: every signal pin holds a Via1 landing on
# such a crossing. Offsets 0: the core origin is a multiple of both pitches.
make_tracks Metal1 -x_offset 0 -x_pitch @M2_PITCH@ -y_offset 0 -y_pitch @M1_PITCH@
make_tracks Metal2 -x_offset 0 -x_pitch @M2_PITCH@ -y_offset 0 -y_pitch @M1_PITCH@
make_tracks Metal3 -x_offset 0 -x_pitch @M2_PITCH@ -y_offset 0 -y_pitch @M1_PITCH@
make_tracks Metal4 -x_offset 0 -x_pitch @M2_PITCH@ -y_offset 0 -y_pitch @M1_PITCH@
make_tracks Metal5 -x_offset 0 -x_pitch @M2_PITCH@ -y_offset 0 -y_pitch @M1_PITCH@
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
