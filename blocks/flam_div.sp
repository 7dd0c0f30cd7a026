* Flam divider: extended-range chain of four 2/3 cells, ratio 13 to 28

* static latch, transparent while en is high (x follows d, y is its complement)
.subckt flam_div_latch vdd vss d en enb x y
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}
* 1 fin throughout: the fastest static cell toggles at a quarter of the input
Npass_n d en x vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Npass_p d enb x vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ninv_n y x vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ninv_p y x vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* clocked keeper, so the latch holds without a ratioed fight
Nkeep_p1 keep_p y vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nkeep_p2 x en keep_p vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nkeep_n2 x enb keep_n vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nkeep_n1 keep_n y vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

Cw_keep_p keep_p vss {cwire}
Cw_keep_n keep_n vss {cwire}
.ends flam_div_latch

* static 2/3 cell: clk is the previous cell's output, mi the next cell's modulus output
.subckt flam_div_cell vdd vss clk clkb mi p fo fob mo mob
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* prescaler: next = nor(fo, sw), as a pass gate from swb while fo is low
* 1 fin: these gates settle within one period of the previous cell
Nswal_n swb fob next vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nswal_p swb fo next vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nswal_clear next fo vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Xfirst vdd vss next clkb clk q1 q1b flam_div_latch
Xsecond vdd vss q1b clk clkb fob fo flam_div_latch

* modulus latch: mo = mi and fo, stored inverted
Nmod_p1 modb mi vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nmod_p2 modb fo vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nmod_n1 modb mi mod_stack vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nmod_n2 mod_stack fo vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Xmod vdd vss modb clkb clk mob mo flam_div_latch

* swallow latch: sw = mo and p
* The program bit is passed rather than gated, so the d pin sees a latch node only while mo
* is high.
Nprog_n p mo prog vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nprog_p p mob prog vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nprog_clear prog mob vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Xswallow vdd vss prog clk clkb sw swb flam_div_latch

Cw_next next vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q1b q1b vss {cwire}
Cw_modb modb vss {cwire}
Cw_mod_stack mod_stack vss {cwire}
Cw_prog prog vss {cwire}
Cw_sw sw vss {cwire}
Cw_swb swb vss {cwire}
.ends flam_div_cell

* last static cell: while the extension bit e is low its modulus output sticks high, so the
* third cell ends every one of its own cycles, and sw holds the prescaler still
.subckt flam_div_last vdd vss clk clkb eb p fo fob mo mob
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* prescaler
* 1 fin: this cell toggles at an eighth of the input
Nswal_n swb fob next vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nswal_p swb fo next vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nswal_clear next fo vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Xfirst vdd vss next clkb clk q1 q1b flam_div_latch
Xsecond vdd vss q1b clk clkb fob fo flam_div_latch

* modulus latch: mo = fo or eb, stored inverted
Nmod_p1 mod_stack fo vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nmod_p2 modb eb mod_stack vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nmod_n1 modb fo vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nmod_n2 modb eb vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Xmod vdd vss modb clkb clk mob mo flam_div_latch

* swallow latch
Nprog_n p mo prog vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nprog_p p mob prog vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nprog_clear prog mob vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Xswallow vdd vss prog clk clkb sw swb flam_div_latch

Cw_next next vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q1b q1b vss {cwire}
Cw_modb modb vss {cwire}
Cw_mod_stack mod_stack vss {cwire}
Cw_prog prog vss {cwire}
Cw_sw sw vss {cwire}
Cw_swb swb vss {cwire}
.ends flam_div_last

* first 2/3 cell in TSPC, clocked by the input; tap is the modulus output retimed half a period
.subckt flam_div_tspc vdd vss clk mi p fo fob mo tap
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* prescaler flip-flop, rising edge: fo takes nor(fo, sw)
* Every p stack has its clock device next to the output. With the clock device at the rail,
* the stack's charge reached nor when sw fell just after the rising edge, and the swallow
* was lost (odd ratios counted one short).
* 2 fins: three in series still charge nor within half a period at 10 GHz
Nnor_ps head_sw sw vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nnor_pf head_fo fo head_sw vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nnor_pc nor clk head_fo vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* 1 fin: pull-downs in parallel
Nnor_nf nor fo vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nnor_ns nor sw vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
* 2 fins: precharged stage, discharged through two in series
Npre_p dyn clk vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Npre_n1 dyn nor pre_stack vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Npre_n2 pre_stack clk vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* 3 fins: fo clocks the second cell, 8 gates and its inverter
Nout_p fo dyn vdd vdd pmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nout_n1 fo clk out_stack vss nmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
Nout_n2 out_stack dyn vss vss nmos_rvt nfin=3 adej={jarea(3)} asej={jarea(3)} pdej={jperim(3)} psej={jperim(3)}
* 2 fins: fob is the second cell's other clock phase
Nfob_n fob fo vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nfob_p fob fo vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}

* modulus latch, transparent while clk is low: mo = mi and fo
* 1 fin each in parallel behind a 2-fin clock device, 2 fins in the series pull-down
Nmod_pm mod_head mi vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nmod_pf mod_head fo vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nmod_pc moda clk mod_head vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nmod_nm moda mi mod_stack vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nmod_nf mod_stack fo vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* 2 fins in the series pull-up, 1 fin alone to pull down
Nmodb_p modb_head moda vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nmodb_pc mo clk modb_head vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nmodb_n mo moda vss vss nmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}

* swallow latch, transparent while clk is high: sw = mo and p
* 2 fins: three in series discharge swa within half a period
Nsw_pm swa mo vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nsw_pp swa p vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nsw_nc swa clk sw_stack1 vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nsw_nm sw_stack1 mo sw_stack2 vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nsw_np sw_stack2 p vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* 1 fin up, 2 in series down: sw drives two gates of the prescaler
Nswb_p sw swa vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Nswb_nc sw clk swb_stack vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Nswb_n swb_stack swa vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}

* tap latch, transparent while clk is high
* Out is taken here, half a period after mo, so that the first cell reads d0 half a period
* after out's edge rather than a whole period, and out's edge is retimed by clk.
Ntap_p tapa mo vdd vdd pmos_rvt nfin=1 adej={jarea(1)} asej={jarea(1)} pdej={jperim(1)} psej={jperim(1)}
Ntap_nc tapa clk tap_stack1 vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ntap_nm tap_stack1 mo vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
* 2 fins: tap drives the output driver
Ntapb_p tap tapa vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ntapb_nc tap clk tap_stack2 vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ntapb_n tap_stack2 tapa vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}

Cw_head_sw head_sw vss {cwire}
Cw_head_fo head_fo vss {cwire}
Cw_nor nor vss {cwire}
Cw_dyn dyn vss {cwire}
Cw_pre_stack pre_stack vss {cwire}
Cw_out_stack out_stack vss {cwire}
Cw_mod_head mod_head vss {cwire}
Cw_moda moda vss {cwire}
Cw_mod_stack mod_stack vss {cwire}
Cw_modb_head modb_head vss {cwire}
Cw_swa swa vss {cwire}
Cw_sw_stack1 sw_stack1 vss {cwire}
Cw_sw_stack2 sw_stack2 vss {cwire}
Cw_sw sw vss {cwire}
Cw_swb_stack swb_stack vss {cwire}
Cw_tapa tapa vss {cwire}
Cw_tap_stack1 tap_stack1 vss {cwire}
Cw_tap_stack2 tap_stack2 vss {cwire}
.ends flam_div_tspc

.subckt flam_div vdd vss clk d0 d1 d2 d3 d4 out
* junctions: 27 nm fin pitch, 37 nm source and drain diffusion
.func jarea(fins) {fins*27e-9*37e-9}
.func jperim(fins) {fins*27e-9+2*37e-9}

* chain: each cell clocks the next, the modulus runs back
Xcell1 vdd vss clk mo2 d0 fo1 fo1b mo1 tap flam_div_tspc
Xcell2 vdd vss fo1 fo1b mo3 d1 fo2 fo2b mo2 mo2b flam_div_cell
Xcell3 vdd vss fo2 fo2b mo4 d2 fo3 fo3b mo3 mo3b flam_div_cell
Xcell4 vdd vss fo3 fo3b eb d3 fo4 fo4b mo4 mo4b flam_div_last

* extension bit
* d4 is loaded while the second cell's modulus output is high, once a cycle and after the
* third cell has sampled its modulus input. Fed straight to the OR, a d4 that fell in the
* middle of a four-cell cycle ended that cycle at the next third-cell period.
Xextend vdd vss d4 mo2 mo2b e eb flam_div_latch

* output driver for the PFD's fb input and the logic's clock
* 2 fins, then 6 fins: an inverter of 4 fins and 3 fF take about 10 ps to the rail
Ndrv1_n outb tap vss vss nmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ndrv1_p outb tap vdd vdd pmos_rvt nfin=2 adej={jarea(2)} asej={jarea(2)} pdej={jperim(2)} psej={jperim(2)}
Ndrv2_n out outb vss vss nmos_rvt nfin=6 adej={jarea(6)} asej={jarea(6)} pdej={jperim(6)} psej={jperim(6)}
Ndrv2_p out outb vdd vdd pmos_rvt nfin=6 adej={jarea(6)} asej={jarea(6)} pdej={jperim(6)} psej={jperim(6)}

Cw_fo1 fo1 vss {cwire}
Cw_fo1b fo1b vss {cwire}
Cw_mo1 mo1 vss {cwire}
Cw_tap tap vss {cwire}
Cw_fo2 fo2 vss {cwire}
Cw_fo2b fo2b vss {cwire}
Cw_mo2 mo2 vss {cwire}
Cw_mo2b mo2b vss {cwire}
Cw_fo3 fo3 vss {cwire}
Cw_fo3b fo3b vss {cwire}
Cw_mo3 mo3 vss {cwire}
Cw_mo3b mo3b vss {cwire}
Cw_fo4 fo4 vss {cwire}
Cw_fo4b fo4b vss {cwire}
Cw_mo4 mo4 vss {cwire}
Cw_mo4b mo4b vss {cwire}
Cw_e e vss {cwire}
Cw_eb eb vss {cwire}
Cw_outb outb vss {cwire}
.ends flam_div
