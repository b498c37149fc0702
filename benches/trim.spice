* balance trim code held at every corner, chosen at typical by make trim
* code 1 gave the lowest tail-tone sideband of the four (the fm search decides, the dc fit did not agree)
.param trim1=0 trim0=1
