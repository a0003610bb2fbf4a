.include ../../build/models/sf.spice
.temp 27
