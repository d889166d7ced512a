* ==============================================================================
* shdrv_pre.spice: first three stages of both shutter tapers
* ==============================================================================
* Taper 1 (drn to y1) drives G1, taper 2 (shut to y2) drives G2; each is
* inverting here and non-inverting with its final stage. Both commands idle
* low, so no first-stage device conducts while idle whatever the command's
* high level. The opening (G1 rise) and the closing (G2 rise) run through
* identical first stages and equally loaded, like-sized pull-ups, so their
* delays match and the window does not depend on the command levels.
* M2's opening: x (drn buffered off taper 1's first stage) drives taper 2's
* NAND, so G2 falls through NAND, stage 3 and the final NMOS. That path is
* one stage longer than G1's; taper 1's stage-2 pull-up is kept weak so that
* G2 crosses M2's threshold 0 to 50 ps after G1 crosses M1's. The lag grows
* with slower devices and shrinks with the switch threshold's height in the
* G swing (fast_hot), so it is centred between slow_hot and fast_hot.
* Timed edges: a1_1 and a2_1 fall, a1_2 and a2_2 rise, y1 and y2 fall (G
* rises); x rises, a2_2 falls, y2 rises (G2 falls). The rest is untimed.

.subckt shdrv_pre vdrv vss drn shut y1 y2

* ---- taper 1: drn to y1 -------------------------------------------------------
XP11  a1_1  drn   vdrv vdrv sg13_hv_pmos w=30u  l=0.5u ng=4    $ untimed
+ as=7.95p ad=5.7p ps=47.1u pd=31.5u
XN11  a1_1  drn   n11  vss  sg13_hv_nmos w=120u l=0.6u ng=12   $ stacked pair: half the idle leak at 0.3 V
+ as=25.8p ad=22.8p ps=145u pd=125u
XN11B n11   drn   vss  vss  sg13_hv_nmos w=120u l=0.6u ng=12
+ as=25.8p ad=22.8p ps=145u pd=125u
XP12  a1_2  a1_1  vdrv vdrv sg13_hv_pmos w=64u  l=0.5u ng=6    $ weak on purpose: sets M2's lag (P22 is its closing twin)
+ as=15.4p ad=12.2p ps=88.2u pd=66.3u
XN12  a1_2  a1_1  vss  vss  sg13_hv_nmos w=80u  l=0.6u ng=8    $ fights P12 as the NAND stack fights P22
+ as=18.2p ad=15.2p ps=104u pd=83u
XND1  vss   a1_1  vss  vss  sg13_hv_nmos w=60u  l=0.6u ng=6    $ gate load only: a1_1 loaded as a2_1
+ as=14.4p ad=11.4p ps=82.9u pd=62.3u
XPX   x     a1_1  vdrv vdrv sg13_hv_pmos w=34u  l=0.5u ng=4    $ x rises with drn: M2's opening path, sized for its lag
+ as=9.0p ad=6.5p ps=53u pd=35.3u
XNX   x     a1_1  vss  vss  sg13_hv_nmos w=20u  l=0.6u ng=2
+ as=6.8p ad=3.8p ps=41.4u pd=20.8u
XP13  y1    a1_2  vdrv vdrv sg13_hv_pmos w=240u l=0.5u ng=24   $ as P23, so a1_2 and a2_2 carry one load
+ as=48.6p ad=45.6p ps=270u pd=249u
XN13  y1    a1_2  vss  vss  sg13_hv_nmos w=150u l=0.6u ng=16   $ y1 fall starts the G1 rise
+ as=31.3p ad=28.5p ps=175u pd=156u

* ---- taper 2: shut to y2, with drn through x ------------------------------------
XP21  a2_1  shut  vdrv vdrv sg13_hv_pmos w=30u  l=0.5u ng=4    $ as taper 1
+ as=7.95p ad=5.7p ps=47.1u pd=31.5u
XN21  a2_1  shut  n21  vss  sg13_hv_nmos w=120u l=0.6u ng=12
+ as=25.8p ad=22.8p ps=145u pd=125u
XN21B n21   shut  vss  vss  sg13_hv_nmos w=120u l=0.6u ng=12
+ as=25.8p ad=22.8p ps=145u pd=125u
XP22  a2_2  a2_1  vdrv vdrv sg13_hv_pmos w=105u l=0.5u ng=10   $ closing pull-up; against P12, it carries the NAND's drains and stage 3's wider NMOS
+ as=23.1p ad=19.9p ps=130u pd=109u
XP22B a2_2  x     vdrv vdrv sg13_hv_pmos w=10u  l=0.5u ng=2    $ holds a2_2 high while drn is low; never timed
+ as=3.4p ad=1.9p ps=21.4u pd=10.8u
XN22T a2_2  x     a2_n vss  sg13_hv_nmos w=160u l=0.6u ng=16   $ switching input next to the output
+ as=33.4p ad=30.4p ps=187u pd=166u
XN22B a2_n  a2_1  vss  vss  sg13_hv_nmos w=160u l=0.6u ng=16   $ on while shut is low
+ as=33.4p ad=30.4p ps=187u pd=166u
XP23  y2    a2_2  vdrv vdrv sg13_hv_pmos w=240u l=0.5u ng=24   $ y2 rise turns M2 on
+ as=48.6p ad=45.6p ps=270u pd=249u
XN23  y2    a2_2  vss  vss  sg13_hv_nmos w=200u l=0.6u ng=20   $ y2 fall starts the G2 rise; y2 is the heavier node
+ as=41p ad=38p ps=228u pd=208u

.ends shdrv_pre
