* deeper level
.model probe d_source input_file="$ROOT/build/stim/probe.vec"
