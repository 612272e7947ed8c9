* ------------------------------------------------------------------------------
* lane_tx.sp    TX slice of one data lane
* ------------------------------------------------------------------------------

* ser8 and tx_drv draw from their own supply pins, joined on the die rail by
* the bench, so that each block's current can be measured.

.subckt lane_tx D0 D1 D2 D3 D4 D5 D6 D7 CK250 CK250B CK500 CK500B CK1G CK1GB
+ P N VDD_SER VDD_DRV VSS

xser   D0 D1 D2 D3 D4 D5 D6 D7 CK250 CK250B CK500 CK500B CK1G CK1GB y yb VDD_SER VSS ser8
xdrv   y yb P N VDD_DRV VSS tx_drv

.ends lane_tx
