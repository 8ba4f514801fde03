* Bench supply, input buffers and DOUT loads around the macro instance xdut
vbench vbench 0 {vdd}
vdd vdd 0 {vdd}

* INPUT BUFFERS
* rclk slows the clock edge at the CLK pin when swept with --at; ngspice takes no 0 ohm resistor, and 1 ohm
* against the pin's load of about 50 fF moves the edge by well under a picosecond
.param rclk=1
xbclk clk_drive clk_in vbench 0 sg13g2_buf_1
rclk clk_drive clk {rclk}
xbce ce ce_in vbench 0 sg13g2_buf_1
xbwe we we_in vbench 0 sg13g2_buf_1
xba0 a0 a0_in vbench 0 sg13g2_buf_1
xba1 a1 a1_in vbench 0 sg13g2_buf_1
xba2 a2 a2_in vbench 0 sg13g2_buf_1
xba3 a3 a3_in vbench 0 sg13g2_buf_1
xba4 a4 a4_in vbench 0 sg13g2_buf_1
xbd0 din0 din0_in vbench 0 sg13g2_buf_1
xbd1 din1 din1_in vbench 0 sg13g2_buf_1
xbd2 din2 din2_in vbench 0 sg13g2_buf_1
xbd3 din3 din3_in vbench 0 sg13g2_buf_1
xbd4 din4 din4_in vbench 0 sg13g2_buf_1
xbd5 din5 din5_in vbench 0 sg13g2_buf_1
xbd6 din6 din6_in vbench 0 sg13g2_buf_1
xbd7 din7 din7_in vbench 0 sg13g2_buf_1

* MACRO
xdut clk ce we a0 a1 a2 a3 a4 din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 ticsa

* DOUT LOADS
xl0 y0 dout0 vbench 0 sg13g2_inv_1
xl1 y1 dout1 vbench 0 sg13g2_inv_1
xl2 y2 dout2 vbench 0 sg13g2_inv_1
xl3 y3 dout3 vbench 0 sg13g2_inv_1
xl4 y4 dout4 vbench 0 sg13g2_inv_1
xl5 y5 dout5 vbench 0 sg13g2_inv_1
xl6 y6 dout6 vbench 0 sg13g2_inv_1
xl7 y7 dout7 vbench 0 sg13g2_inv_1
xwl0 dout0 0 cparasitic c=10f
xwl1 dout1 0 cparasitic c=10f
xwl2 dout2 0 cparasitic c=10f
xwl3 dout3 0 cparasitic c=10f
xwl4 dout4 0 cparasitic c=10f
xwl5 dout5 0 cparasitic c=10f
xwl6 dout6 0 cparasitic c=10f
xwl7 dout7 0 cparasitic c=10f
