* balance trim code held at every corner, chosen at typical by make trim
* code 3 gave the lowest tail-tone sideband of the four, and the dc fit's smallest a2/a1 is at code 3 too
.param trim1=1 trim0=1
