.include ../../build/models/ss.spice
.temp -40
