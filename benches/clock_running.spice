* bench clock, 1 MHz for the whole run
* Each 1 ns edge and the 5 ns after it carry breakpoints, which hold ngspice's steps short while
* the flip-flops switch. A step across a whole edge once resolved a latch the wrong way.
vclk clk_src 0 pwl(0 0 500n 0 500.25n {0.25*clk_level} 500.5n {0.5*clk_level} 500.75n {0.75*clk_level}
+ 501n {clk_level} 501.5n {clk_level} 502n {clk_level} 503n {clk_level} 504n {clk_level} 506n {clk_level}
+ 990n {clk_level} 990.25n {0.75*clk_level} 990.5n {0.5*clk_level} 990.75n {0.25*clk_level}
+ 991n 0 991.5n 0 992n 0 993n 0 994n 0 996n 0 1u 0) r=0
