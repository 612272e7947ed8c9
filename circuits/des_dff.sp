* ------------------------------------------------------------------------------
* des_dff.sp    static rising-edge flip-flop with reset
* ------------------------------------------------------------------------------

.subckt des_dff D CK RSTB Q QB VDD VSS

* ------------------------------------------------------------------------------
* Local clock and reset
* ------------------------------------------------------------------------------

* 0.5u/0.8u: small load on the shared clock net
xmn_ckb      ckb     CK      VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_ckb      ckb     CK      VDD     VDD  sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
* 0.6u/1u: drives the four transmission gates
xmn_ckd      ckd     ckb     VSS     VSS  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_ckd      ckd     ckb     VDD     VDD  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* minimum: reset is static
xmn_rst      rst     RSTB    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_rst      rst     RSTB    VDD     VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u

* ------------------------------------------------------------------------------
* Master, transparent while CK is low
* ------------------------------------------------------------------------------

* 0.5u/0.5u: input gate, light load on the slicer output
xmn_in       D       ckb     ma      VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_in       D       ckd     ma      VDD  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.6u stacked NMOS: NAND pull-down matches the PMOS
xmn_mna      mab     ma      mns     VSS  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_mnb      mns     RSTB    VSS     VSS  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_mna      mab     ma      VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_mnb      mab     RSTB    VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum: keeper, loses to the input gate
xmn_mkp      mkp     mab     VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_mkp      mkp     mab     VDD     VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmn_mfb      mkp     ckd     ma      VSS  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_mfb      mkp     ckb     ma      VDD  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Slave, transparent while CK is high
* ------------------------------------------------------------------------------

* 0.5u: same gate as the master input
xmn_sl       mab     ckd     sa      VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_sl       mab     ckb     sa      VDD  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 1.2u stacked PMOS: NOR pull-up matches the NMOS
xmn_sna      qi      sa      VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn_snb      qi      rst     VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_sna      qi      sa      sps     VDD  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_snb      sps     rst     VDD     VDD  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* minimum: keeper
xmn_skp      skp     qi      VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_skp      skp     qi      VDD     VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmn_sfb      skp     ckb     sa      VSS  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_sfb      skp     ckd     sa      VDD  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* 0.6u/1u: up to four flip-flop inputs, FO4 55 ps, tables/delay_inv.txt
xmn_q        Q       sa      VSS     VSS  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_q        Q       sa      VDD     VDD  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_qb       QB      qi      VSS     VSS  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_qb       QB      qi      VDD     VDD  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* routes inside the cell, plus a stub to the cell edge on Q and QB
xw_ckb       ckb     VSS     cparasitic c=0.6f
xw_ckd       ckd     VSS     cparasitic c=0.8f
xw_ma        ma      VSS     cparasitic c=0.3f
xw_mab       mab     VSS     cparasitic c=0.5f
xw_sa        sa      VSS     cparasitic c=0.3f
xw_qi        qi      VSS     cparasitic c=0.5f
xw_skp       skp     VSS     cparasitic c=0.4f
xw_q         Q       VSS     cparasitic c=1f
xw_qb        QB      VSS     cparasitic c=1f

.ends des_dff
