* ------------------------------------------------------------------------------
* tx_div.sp    divide-by-2 and divide-by-4 serialiser clocks
* ------------------------------------------------------------------------------

.subckt tx_div CK1G CK1GB RSTB CK500 CK500B CK250 CK250B VDD VSS

* ------------------------------------------------------------------------------
* Reset synchroniser
* ------------------------------------------------------------------------------

* Count as edge 1 the first CK1G rising edge that RSTB rises a latch setup time
* ahead of. CK500 first rises on edge 3 and CK250 on edge 4, with the falling
* edge of CK500.

* 0.42u/0.84u: sharpens the reset edge from the slice logic
xmp_rst_a        rst_a     RSTB      VDD       VDD sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xmn_rst_a        rst_a     RSTB      VSS       VSS sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmp_rst_b        rstb_in   rst_a     VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_rst_b        rstb_in   rst_a     VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Every flop here is clocked straight from the CK1G pair, because a local
* buffer would add to the CK500 delay that the last ser8 stage must absorb.
* Each latch resets to Q = 1 through its NAND, so a latch that is opaque at
* release keeps its state.

* 0.6u/1.2u stacks, 0.8u NAND: only the reset path depends on them
* sync1 has D tied low, so its master input is a single pull-up
xmp_sync1m_in    sync1_ms  CK1G      VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_sync1m_nd_s  sync1_m   sync1_ms  VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_sync1m_nd_r  sync1_m   rstb_in   VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_sync1m_nd_s  sync1_m   sync1_ms  sync1m_nm VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_sync1m_nd_r  sync1m_nm rstb_in   VSS       VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_sync1m_fb_q  sync1m_fp sync1_m   VDD       VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmp_sync1m_fb_e  sync1_ms  CK1GB     sync1m_fp VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmn_sync1m_fb_e  sync1_ms  CK1G      sync1m_fn VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_sync1m_fb_q  sync1m_fn sync1_m   VSS       VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xmp_sync1s_in_d  sync1s_ip sync1_m   VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_sync1s_in_e  sync1_ss  CK1GB     sync1s_ip VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_sync1s_in_e  sync1_ss  CK1G      sync1s_in VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_sync1s_in_d  sync1s_in sync1_m   VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_sync1s_nd_s  sync1_q   sync1_ss  VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_sync1s_nd_r  sync1_q   rstb_in   VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_sync1s_nd_s  sync1_q   sync1_ss  sync1s_nm VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_sync1s_nd_r  sync1s_nm rstb_in   VSS       VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_sync1s_fb_q  sync1s_fp sync1_q   VDD       VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmp_sync1s_fb_e  sync1_ss  CK1G      sync1s_fp VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmn_sync1s_fb_e  sync1_ss  CK1GB     sync1s_fn VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_sync1s_fb_q  sync1s_fn sync1_q   VSS       VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xmp_sync2m_in_d  sync2m_ip sync1_q   VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_sync2m_in_e  sync2_ms  CK1G      sync2m_ip VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_sync2m_in_e  sync2_ms  CK1GB     sync2m_in VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_sync2m_in_d  sync2m_in sync1_q   VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_sync2m_nd_s  sync2_m   sync2_ms  VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_sync2m_nd_r  sync2_m   rstb_in   VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_sync2m_nd_s  sync2_m   sync2_ms  sync2m_nm VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_sync2m_nd_r  sync2m_nm rstb_in   VSS       VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_sync2m_fb_q  sync2m_fp sync2_m   VDD       VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmp_sync2m_fb_e  sync2_ms  CK1GB     sync2m_fp VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmn_sync2m_fb_e  sync2_ms  CK1G      sync2m_fn VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_sync2m_fb_q  sync2m_fn sync2_m   VSS       VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xmp_sync2s_in_d  sync2s_ip sync2_m   VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_sync2s_in_e  sync2_ss  CK1GB     sync2s_ip VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_sync2s_in_e  sync2_ss  CK1G      sync2s_in VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_sync2s_in_d  sync2s_in sync2_m   VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_sync2s_nd_s  sync2_q   sync2_ss  VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_sync2s_nd_r  sync2_q   rstb_in   VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_sync2s_nd_s  sync2_q   sync2_ss  sync2s_nm VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_sync2s_nd_r  sync2s_nm rstb_in   VSS       VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_sync2s_fb_q  sync2s_fp sync2_q   VDD       VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmp_sync2s_fb_e  sync2_ss  CK1G      sync2s_fp VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmn_sync2s_fb_e  sync2_ss  CK1GB     sync2s_fn VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_sync2s_fb_q  sync2s_fn sync2_q   VSS       VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* rstb_div must settle inside the CK1G high phase after the sync2 edge, so that
* both divider flops leave reset on the next rising edge. It settles 200 ps
* after the edge at typical. 0.6u/1.2u drives the four NAND inputs.
xmp_rst_div      rstb_div  sync2_q   VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_rst_div      rstb_div  sync2_q   VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ------------------------------------------------------------------------------
* Divide by 2
* ------------------------------------------------------------------------------

* slave 0.8u/1.6u stacks and 2u NAND: CK1G to div2_q 158 ps at typical
xmp_div2m_in_d   div2m_ip  div2_c    VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_div2m_in_e   div2_ms   CK1G      div2m_ip  VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_div2m_in_e   div2_ms   CK1GB     div2m_in  VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_div2m_in_d   div2m_in  div2_c    VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_div2m_nd_s   div2_m    div2_ms   VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_div2m_nd_r   div2_m    rstb_div  VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_div2m_nd_s   div2_m    div2_ms   div2m_nm  VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_div2m_nd_r   div2m_nm  rstb_div  VSS       VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_div2m_fb_q   div2m_fp  div2_m    VDD       VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmp_div2m_fb_e   div2_ms   CK1GB     div2m_fp  VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmn_div2m_fb_e   div2_ms   CK1G      div2m_fn  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_div2m_fb_q   div2m_fn  div2_m    VSS       VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xmp_div2s_in_d   div2s_ip  div2_m    VDD       VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmp_div2s_in_e   div2_ss   CK1GB     div2s_ip  VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn_div2s_in_e   div2_ss   CK1G      div2s_in  VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_div2s_in_d   div2s_in  div2_m    VSS       VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_div2s_nd_s   div2_q    div2_ss   VDD       VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_div2s_nd_r   div2_q    rstb_div  VDD       VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_div2s_nd_s   div2_q    div2_ss   div2s_nm  VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_div2s_nd_r   div2s_nm  rstb_div  VSS       VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_div2s_fb_q   div2s_fp  div2_q    VDD       VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmp_div2s_fb_e   div2_ss   CK1G      div2s_fp  VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmn_div2s_fb_e   div2_ss   CK1GB     div2s_fn  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_div2s_fb_q   div2s_fn  div2_q    VSS       VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* 1.5u/3u: drives the flop input, the next-state select and a 3u/6u driver
xmp_div2_c       div2_c    div2_q    VDD       VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_div2_c       div2_c    div2_q    VSS       VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* ------------------------------------------------------------------------------
* Divide by 4
* ------------------------------------------------------------------------------

* div4 toggles whenever div2 is low, so CK250 moves with the falling edge of CK500
xmp_div4m_in_d   div4m_ip  div4_next VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_div4m_in_e   div4_ms   CK1G      div4m_ip  VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_div4m_in_e   div4_ms   CK1GB     div4m_in  VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_div4m_in_d   div4m_in  div4_next VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_div4m_nd_s   div4_m    div4_ms   VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_div4m_nd_r   div4_m    rstb_div  VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_div4m_nd_s   div4_m    div4_ms   div4m_nm  VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_div4m_nd_r   div4m_nm  rstb_div  VSS       VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_div4m_fb_q   div4m_fp  div4_m    VDD       VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmp_div4m_fb_e   div4_ms   CK1GB     div4m_fp  VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmn_div4m_fb_e   div4_ms   CK1G      div4m_fn  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_div4m_fb_q   div4m_fn  div4_m    VSS       VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xmp_div4s_in_d   div4s_ip  div4_m    VDD       VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmp_div4s_in_e   div4_ss   CK1GB     div4s_ip  VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmn_div4s_in_e   div4_ss   CK1G      div4s_in  VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn_div4s_in_d   div4s_in  div4_m    VSS       VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmp_div4s_nd_s   div4_q    div4_ss   VDD       VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_div4s_nd_r   div4_q    rstb_div  VDD       VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_div4s_nd_s   div4_q    div4_ss   div4s_nm  VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_div4s_nd_r   div4s_nm  rstb_div  VSS       VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_div4s_fb_q   div4s_fp  div4_q    VDD       VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmp_div4s_fb_e   div4_ss   CK1G      div4s_fp  VDD sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmn_div4s_fb_e   div4_ss   CK1GB     div4s_fn  VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_div4s_fb_q   div4s_fn  div4_q    VSS       VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xmp_div4_c       div4_c    div4_q    VDD       VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_div4_c       div4_c    div4_q    VSS       VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* next state, XNOR of div4_q and div2_q, 0.6u/1.2u stacks as a latch input
xmp_nx_hi_d      nx_hp     div4_c    VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_nx_hi_s      div4_next div2_c    nx_hp     VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_nx_hi_s      div4_next div2_q    nx_hn     VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_nx_hi_d      nx_hn     div4_c    VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_nx_lo_d      nx_lp     div4_q    VDD       VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_nx_lo_s      div4_next div2_q    nx_lp     VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_nx_lo_s      div4_next div2_c    nx_ln     VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_nx_lo_d      nx_ln     div4_q    VSS       VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* 3u/6u then 12u/24u: fan-out near 4 per stage into the slice route and 17 ser8
* inputs, about 0.3 pF. CK1G to CK500 is 383 ps at typical.
xmp_ck500_pre    ck500_pre div2_c    VDD       VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn_ck500_pre    ck500_pre div2_c    VSS       VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmp_ck500_out    CK500     ck500_pre VDD       VDD sg13_lv_pmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_ck500_out    CK500     ck500_pre VSS       VSS sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

xmp_ck500b_pre   ck500b_pre div2_q    VDD       VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn_ck500b_pre   ck500b_pre div2_q    VSS       VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmp_ck500b_out   CK500B    ck500b_pre VDD       VDD sg13_lv_pmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_ck500b_out   CK500B    ck500b_pre VSS       VSS sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

xmp_ck250_pre    ck250_pre div4_c    VDD       VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn_ck250_pre    ck250_pre div4_c    VSS       VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmp_ck250_out    CK250     ck250_pre VDD       VDD sg13_lv_pmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_ck250_out    CK250     ck250_pre VSS       VSS sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

xmp_ck250b_pre   ck250b_pre div4_q    VDD       VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn_ck250b_pre   ck250b_pre div4_q    VSS       VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmp_ck250b_out   CK250B    ck250b_pre VDD       VDD sg13_lv_pmos w=24u l=0.13u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_ck250b_out   CK250B    ck250b_pre VSS       VSS sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* reset spines across the divider
xw_rstb_in      rstb_in      VSS cparasitic c=2f
xw_rstb_div     rstb_div     VSS cparasitic c=2f

* flop outputs and next-state nodes
xw_sync1_q      sync1_q      VSS cparasitic c=1f
xw_sync2_q      sync2_q      VSS cparasitic c=1f
xw_div2_q       div2_q       VSS cparasitic c=2f
xw_div2_c       div2_c       VSS cparasitic c=2f
xw_div4_q       div4_q       VSS cparasitic c=2f
xw_div4_c       div4_c       VSS cparasitic c=2f
xw_div4_next    div4_next    VSS cparasitic c=1f

* driver outputs to the edge of the block
xw_ck500        CK500        VSS cparasitic c=10f
xw_ck500b       CK500B       VSS cparasitic c=10f
xw_ck250        CK250        VSS cparasitic c=10f
xw_ck250b       CK250B       VSS cparasitic c=10f

.ends tx_div
