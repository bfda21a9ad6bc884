.include ../cells/lisdra.spice
.include fixture.inc
xdut vdd vddh 0 vinp vinn vrefp vrefn clk en trim0 trim1 trim2 trim3 dout imon lisdra
