* ------------------------------------------------------------------------------
* interposer.sp    pads, three-pair bundle and clock pair
* ------------------------------------------------------------------------------

* The channel subcircuits bundle and pair are generated into channel/ by
* lustrel/channel.py and are included by the bench beside this file.

.subckt interposer TA0P TA0N TVP TVN TA2P TA2N TCP TCN
+ RA0P RA0N RVP RVN RA2P RA2N RCP RCN VDD_TX VSS_TX VDD_RX VSS_RX

* TX pads
xpad_ta0p  TA0P VDD_TX VSS_TX pad_esd
xpad_ta0n  TA0N VDD_TX VSS_TX pad_esd
xpad_tvp   TVP  VDD_TX VSS_TX pad_esd
xpad_tvn   TVN  VDD_TX VSS_TX pad_esd
xpad_ta2p  TA2P VDD_TX VSS_TX pad_esd
xpad_ta2n  TA2N VDD_TX VSS_TX pad_esd
xpad_tcp   TCP  VDD_TX VSS_TX pad_esd
xpad_tcn   TCN  VDD_TX VSS_TX pad_esd

* pairs with their placed twists
xbundle    TA0P TA0N TVP TVN TA2P TA2N RA0P RA0N RVP RVN RA2P RA2N bundle
xpair      TCP  TCN  RCP RCN pair

* RX pads
xpad_ra0p  RA0P VDD_RX VSS_RX pad_esd
xpad_ra0n  RA0N VDD_RX VSS_RX pad_esd
xpad_rvp   RVP  VDD_RX VSS_RX pad_esd
xpad_rvn   RVN  VDD_RX VSS_RX pad_esd
xpad_ra2p  RA2P VDD_RX VSS_RX pad_esd
xpad_ra2n  RA2N VDD_RX VSS_RX pad_esd
xpad_rcp   RCP  VDD_RX VSS_RX pad_esd
xpad_rcn   RCN  VDD_RX VSS_RX pad_esd

.ends interposer
