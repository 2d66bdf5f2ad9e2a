sram32x8 read of both polarities at address 30, with stage and order-of-events intervals
.param vdd=1.2
.end
