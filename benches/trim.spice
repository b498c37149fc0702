* balance trim code held at every corner, chosen at typical by make trim
.param trim1=1 trim0=0
