* ----------------------------------------------------------------------------
* channel.sp    Leaf cells and fixture of the channel benches
* ----------------------------------------------------------------------------

.include ../cells/tx_edge.sp
.include ../cells/tx_fall_delay.sp
.include ../cells/tx_driver.sp
.include ../cells/tx_por.sp
.include ../cells/tx_residual_sense.sp
.include ../cells/rx_frontend.sp
.include ../cells/rx_schmitt.sp
.include ../cells/rx_stretch.sp
.include ../cells/rx_latch.sp
.include ../cells/rx_por.sp
.include fixture.sp
