* bench clock, 1 MHz for the whole run
* Each 1 ns edge begins and ends on a breakpoint, so no solver step spans a whole edge. A step
* across an edge once resolved a latch the wrong way.
vclk clk_src 0 pwl(0 0 500n 0 501n {clk_level} 990n {clk_level} 991n 0 1u 0) r=0
