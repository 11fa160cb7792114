* Block fixtures shared by the offset bench and the model's block runs, one part each

* latch alone
* Both latches start from Q low, because a symmetric latch at a failed operating point would start
* metastable.
.if (part == 1)
vlp lp 0 1.5
vln ln 0 1.5
vlclk lclks 0 pulse(0 {vdd} 5n 0.5n 0.5n 40n 100n)
rlclk lclks lclk 100
xlatch vdd vss lp ln lclk lq lqb latch
.ic v(lq)=0
.endif

* preamplifier with zero or stepped input
* The share node (6 pF behind the switch resistance) drives each input, and the step lands 2 ns
* after AZ falls.
.if (part == 2)
ipb ibp vss 10u
vpin pins 0 pwl(0 1.5 1002n 1.5 1002.5n {1.5+step/2})
vnin nins 0 pwl(0 1.5 1002n 1.5 1002.5n {1.5-step/2})
rpin pins pin 2k
rnin nins nin 2k
cpin pin vss 6p
cnin nin vss 6p
vaz azs 0 pwl(0 {vdd} 1000n {vdd} 1000.5n 0)
vazb azbs 0 pwl(0 0 1000n 0 1000.5n {vdd})
raz azs paz 100
razb azbs pazb 100
xpre vdd vss ibp vocm pin nin pop pon paz pazb preamp
xpload vdd vss pop pon vss plq plqb latch
.ic v(plq)=0
.endif

* DAC buffer at code 716, loaded by the TX2 ladder
.if (part == 3)
idb ibd vss 10u
vrefn refns 0 0.5
rrefn refns refn 10
vdac vds 0 {0.5 + 716*1.25/1024}
rdac vds vd 1k
xdbuf vdd vss ibd vd vdb dacbuf
xlad vdd vss vdb refn t0 t1 t2 t3 t4 tx2ladder
.endif

* one path, driven as path 1
* The run starts in slot 0 of P0, jumps to slot 7 and starts P1 at t1; the integrator is empty at the
* operating point, so the rest of P0 adds nothing. XFER runs for a few periods. X steps by xstep in the
* middle of P1, after its sample, so P1 gives the offset and P2 the gain as well.
.if (part == 4)
.param s=62.5n e=0.2n t1={2*s}
vsamp samps 0 pulse(0 {vddd} {t1+s} {e} {e} {s-e} {8*s})
vbotn botns 0 pwl(0 0 {s} 0 {s+e} {vddd} {2*s} {vddd} {2*s+e} 0 {4*s} 0 {4*s+e} {vddd} {10*s} {vddd} r={2*s})
vtopn topns 0 pulse(0 {vddd} {t1+s} {e} {e} {2*s-e} {8*s})
vxfer xfers 0 pulse(0 {vddd} {t1+3*s} {e} {e} {4*s-e} {8*s} {periods})
vemptyn emptyns 0 pwl(0 0 {t1} 0 {t1+e} {vddd})
vph1n ph1ns 0 pulse(0 {vddd} {s} {e} {e} {s-e} {2*s})
vph2 ph2s 0 pulse(0 {vddd} {s} {e} {e} {s-e} {2*s})
rsamp samps samp 1k
rbotn botns botn 1k
rtopn topns topn 1k
rxfer xfers xfer 1k
remptyn emptyns emptyn 1k
rph1n ph1ns ph1n 1k
rph2 ph2s ph2 1k

* complements, as the logic's inverted outputs
bsampb sampbs 0 v=v(vddd)-v(samps)
rsampb sampbs sampb 1k
bbotnb botnbs 0 v=v(vddd)-v(botns)
rbotnb botnbs botnb 1k
btopnb topnbs 0 v=v(vddd)-v(topns)
rtopnb topnbs topnb 1k
bxferb xferbs 0 v=v(vddd)-v(xfers)
rxferb xferbs xferb 1k
bemptynb emptynbs 0 v=v(vddd)-v(emptyns)
remptynb emptynbs emptynb 1k
bph1nb ph1nbs 0 v=v(vddd)-v(ph1ns)
rph1nb ph1nbs ph1nb 1k
bph2b ph2bs 0 v=v(vddd)-v(ph2s)
rph2b ph2bs ph2b 1k

* level shifters and drivers
xlssamp vdd vss samp sampb hsamp lsup
xlsbotn vdd vss botn botnb hbotn bot lsup_bare
xlstopn vdd vss topn topnb htopn top lsup_bare
xlsxfer vdd vss xfer xferb hxfer hxferb lsup_bare
xlsempty vdd vss emptyn emptynb hemptyn lsup
xlsph1n vdd vss ph1n ph1nb hph1n lsup
xlsph2 vdd vss ph2 ph2b hph2 lsup
xdrive vdd vss hsamp hxferb top bot sd sdb xf topb botb phases_path
xdempty hemptyn emp empb vdd vss phases_drive
xdcm hph1n hph2 cm1 cm1b cm2 cm2b vdd vss phases_cmfb

* gates of the other five paths and the share block on the shared lines
xgemp vss emp vss vss sg13_hv_nmos w=16u l=0.45u m=5
xgemps vss emp vss vss sg13_hv_nmos w=24u l=0.45u
xgempb vdd empb vdd vdd sg13_hv_pmos w=28u l=0.4u m=5
xgcm1 vss cm1 vss vss sg13_hv_nmos w=2u l=0.45u m=5
xgcm1b vdd cm1b vdd vdd sg13_hv_pmos w=2u l=0.4u m=5
xgcm2 vss cm2 vss vss sg13_hv_nmos w=2u l=0.45u m=5
xgcm2b vdd cm2b vdd vdd sg13_hv_pmos w=2u l=0.4u m=5

iab iba vss 10u
xpath vdd vss iba x vmids vmidr vocm aop aon aop aon sd sdb bot botb top topb xf emp empb
+ cm1 cm1b cm2 cm2b path
xshp aop vss cap_cmim w=25.77u l=25.77u
xshn aon vss cap_cmim w=25.77u l=25.77u
.endif

* share with a step of xstep on all six inputs, the preamplifier as its load
* The inputs come through 1 kOhm, about the integrators' closed-loop output impedance. TRACK breaks at
* 300 ns, SHARE makes 2 ns later, and the preamplifier leaves its reset with SHARE, as in P17.
.if (part == 5)
ips ibs vss 10u
vshinp shinps 0 {1.5 + xstep/2}
vshinn shinns 0 {1.5 - xstep/2}
rshin1p shinps shi1p 1k
rshin1n shinns shi1n 1k
rshin2p shinps shi2p 1k
rshin2n shinns shi2n 1k
rshin3p shinps shi3p 1k
rshin3n shinns shi3n 1k
rshin5p shinps shi5p 1k
rshin5n shinns shi5n 1k
rshin6p shinps shi6p 1k
rshin6n shinns shi6n 1k
rshin7p shinps shi7p 1k
rshin7n shinns shi7n 1k
vtrk trks 0 pwl(0 {vdd} 300n {vdd} 300.5n 0)
vtrkb trkbs 0 pwl(0 0 300n 0 300.5n {vdd})
vshr shrs 0 pwl(0 0 302n 0 302.5n {vdd})
vshrb shrbs 0 pwl(0 {vdd} 302n {vdd} 302.5n 0)
rtrk trks trk 100
rtrkb trkbs trkb 100
rshr shrs shr 100
rshrb shrbs shrb 100
xshare vdd vss vocm shi1p shi1n shi2p shi2n shi3p shi3n shi5p shi5n shi6p shi6n shi7p shi7n
+ trk trkb shr shrb vss vdd shp shn share
xspre vdd vss ibs vocm shp shn spop spon shrb shr preamp
xspload vdd vss spop spon vss sq sqb latch
.ic v(sq)=0
.endif
