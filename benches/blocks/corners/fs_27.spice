.include ../../build/models/fs.spice
.temp 27
