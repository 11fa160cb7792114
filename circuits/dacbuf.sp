* dacbuf: DAC buffer, the transmitter buffer cell

.subckt dacbuf VDD VSS IB IN OUT
X1 VDD VSS IB IN OUT txbuf   ; txbuf drives the 22k tx2ladder with margin
.ends dacbuf
