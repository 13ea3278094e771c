* ts_ptat: PTAT sensor and reference
.subckt ts_ptat VTS VREF IB VDD VSS
* pair, divider, follower and reference
Xcore VTS VREF VA D2 NO IB VDD VSS ts_core
* error amplifier: holds the pair's gates equal
Xota VA D2 NO IB VDD VSS ota
.ends ts_ptat
