* the macro with every dout loaded by a register input and its wire
xdut clk ce we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 alpzet
xload0 dout0 0 doutload
xload1 dout1 0 doutload
xload2 dout2 0 doutload
xload3 dout3 0 doutload
xload4 dout4 0 doutload
xload5 dout5 0 doutload
xload6 dout6 0 doutload
xload7 dout7 0 doutload
