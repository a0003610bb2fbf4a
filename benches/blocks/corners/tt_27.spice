.include ../../build/models/tt.spice
.temp 27
