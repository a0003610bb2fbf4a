.include ../../build/models/ff.spice
.temp 105
