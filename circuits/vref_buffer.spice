.subckt vref_buffer vin vout en nbias vdd vss
XCORE vin vout vout en nbias vdd vss vref_buffer_core
.ends vref_buffer
