* ==============================================================================
* column.spice: 128-row pixel column with wire loads
* ==============================================================================
* The driver sits at row 0 and the live pixel pair at rows 126 and 127. Rows are
* 15 um apart, so each of the 16 segments spans 8 rows (120 um). G1 and G2 run
* side by side on TopMetal2, 2.0 um wide at 2.0 um spacing; col runs on Metal2,
* 0.4 um wide, partly under G2. Wire values are estimates per segment, placed at
* the segment's far end. vrst runs beside col on TopMetal1, 3 um wide. Every
* G-line edge returns through the switches' gate capacitance into vdd and vrst,
* which the decap block holds at the column foot.

.subckt column vdd vrst vss g1 g2 prst0_n prst1_n rsel0_n rsel1_n col pd0 pd1

* ---- segment 1 ----------------------------------------------------------------
XR_G1_1   g1     g1_1   Rparasitic R=0.66    $ TopMetal2, 60 squares at 11 mohm
XR_G2_1   g2     g2_1   Rparasitic R=0.66
XR_VR_1   vrst    vrst_1  Rparasitic R=0.84    $ TopMetal1, 40 squares at 21 mohm
XR_COL_1  col    col_1  Rparasitic R=30      $ Metal2, 300 squares
XC_G1_1   g1_1   vss    cparasitic c=3.6f     $ TopMetal2 to substrate, 0.03 fF/um
XC_G2_1   g2_1   vss    cparasitic c=3.6f
XC_COL_1  col_1  vss    cparasitic c=12f      $ Metal2 to substrate, 0.1 fF/um
XK_G_1    g1_1   g2_1   cparasitic c=5f       $ G1 to G2 side coupling
XK_COL_1  g2_1   col_1  cparasitic c=2f       $ G2 over col
XROWS_1   vdd vrst_1 vss g1_1   g2_1   col_1  load8

* ---- segment 2 ----------------------------------------------------------------
XR_G1_2   g1_1   g1_2   Rparasitic R=0.66
XR_G2_2   g2_1   g2_2   Rparasitic R=0.66
XR_VR_2   vrst_1  vrst_2  Rparasitic R=0.84
XR_COL_2  col_1  col_2  Rparasitic R=30
XC_G1_2   g1_2   vss    cparasitic c=3.6f
XC_G2_2   g2_2   vss    cparasitic c=3.6f
XC_COL_2  col_2  vss    cparasitic c=12f
XK_G_2    g1_2   g2_2   cparasitic c=5f
XK_COL_2  g2_2   col_2  cparasitic c=2f
XROWS_2   vdd vrst_2 vss g1_2   g2_2   col_2  load8

* ---- segment 3 ----------------------------------------------------------------
XR_G1_3   g1_2   g1_3   Rparasitic R=0.66
XR_G2_3   g2_2   g2_3   Rparasitic R=0.66
XR_VR_3   vrst_2  vrst_3  Rparasitic R=0.84
XR_COL_3  col_2  col_3  Rparasitic R=30
XC_G1_3   g1_3   vss    cparasitic c=3.6f
XC_G2_3   g2_3   vss    cparasitic c=3.6f
XC_COL_3  col_3  vss    cparasitic c=12f
XK_G_3    g1_3   g2_3   cparasitic c=5f
XK_COL_3  g2_3   col_3  cparasitic c=2f
XROWS_3   vdd vrst_3 vss g1_3   g2_3   col_3  load8

* ---- segment 4 ----------------------------------------------------------------
XR_G1_4   g1_3   g1_4   Rparasitic R=0.66
XR_G2_4   g2_3   g2_4   Rparasitic R=0.66
XR_VR_4   vrst_3  vrst_4  Rparasitic R=0.84
XR_COL_4  col_3  col_4  Rparasitic R=30
XC_G1_4   g1_4   vss    cparasitic c=3.6f
XC_G2_4   g2_4   vss    cparasitic c=3.6f
XC_COL_4  col_4  vss    cparasitic c=12f
XK_G_4    g1_4   g2_4   cparasitic c=5f
XK_COL_4  g2_4   col_4  cparasitic c=2f
XROWS_4   vdd vrst_4 vss g1_4   g2_4   col_4  load8

* ---- segment 5 ----------------------------------------------------------------
XR_G1_5   g1_4   g1_5   Rparasitic R=0.66
XR_G2_5   g2_4   g2_5   Rparasitic R=0.66
XR_VR_5   vrst_4  vrst_5  Rparasitic R=0.84
XR_COL_5  col_4  col_5  Rparasitic R=30
XC_G1_5   g1_5   vss    cparasitic c=3.6f
XC_G2_5   g2_5   vss    cparasitic c=3.6f
XC_COL_5  col_5  vss    cparasitic c=12f
XK_G_5    g1_5   g2_5   cparasitic c=5f
XK_COL_5  g2_5   col_5  cparasitic c=2f
XROWS_5   vdd vrst_5 vss g1_5   g2_5   col_5  load8

* ---- segment 6 ----------------------------------------------------------------
XR_G1_6   g1_5   g1_6   Rparasitic R=0.66
XR_G2_6   g2_5   g2_6   Rparasitic R=0.66
XR_VR_6   vrst_5  vrst_6  Rparasitic R=0.84
XR_COL_6  col_5  col_6  Rparasitic R=30
XC_G1_6   g1_6   vss    cparasitic c=3.6f
XC_G2_6   g2_6   vss    cparasitic c=3.6f
XC_COL_6  col_6  vss    cparasitic c=12f
XK_G_6    g1_6   g2_6   cparasitic c=5f
XK_COL_6  g2_6   col_6  cparasitic c=2f
XROWS_6   vdd vrst_6 vss g1_6   g2_6   col_6  load8

* ---- segment 7 ----------------------------------------------------------------
XR_G1_7   g1_6   g1_7   Rparasitic R=0.66
XR_G2_7   g2_6   g2_7   Rparasitic R=0.66
XR_VR_7   vrst_6  vrst_7  Rparasitic R=0.84
XR_COL_7  col_6  col_7  Rparasitic R=30
XC_G1_7   g1_7   vss    cparasitic c=3.6f
XC_G2_7   g2_7   vss    cparasitic c=3.6f
XC_COL_7  col_7  vss    cparasitic c=12f
XK_G_7    g1_7   g2_7   cparasitic c=5f
XK_COL_7  g2_7   col_7  cparasitic c=2f
XROWS_7   vdd vrst_7 vss g1_7   g2_7   col_7  load8

* ---- segment 8 ----------------------------------------------------------------
XR_G1_8   g1_7   g1_8   Rparasitic R=0.66
XR_G2_8   g2_7   g2_8   Rparasitic R=0.66
XR_VR_8   vrst_7  vrst_8  Rparasitic R=0.84
XR_COL_8  col_7  col_8  Rparasitic R=30
XC_G1_8   g1_8   vss    cparasitic c=3.6f
XC_G2_8   g2_8   vss    cparasitic c=3.6f
XC_COL_8  col_8  vss    cparasitic c=12f
XK_G_8    g1_8   g2_8   cparasitic c=5f
XK_COL_8  g2_8   col_8  cparasitic c=2f
XROWS_8   vdd vrst_8 vss g1_8   g2_8   col_8  load8

* ---- segment 9 ----------------------------------------------------------------
XR_G1_9   g1_8   g1_9   Rparasitic R=0.66
XR_G2_9   g2_8   g2_9   Rparasitic R=0.66
XR_VR_9   vrst_8  vrst_9  Rparasitic R=0.84
XR_COL_9  col_8  col_9  Rparasitic R=30
XC_G1_9   g1_9   vss    cparasitic c=3.6f
XC_G2_9   g2_9   vss    cparasitic c=3.6f
XC_COL_9  col_9  vss    cparasitic c=12f
XK_G_9    g1_9   g2_9   cparasitic c=5f
XK_COL_9  g2_9   col_9  cparasitic c=2f
XROWS_9   vdd vrst_9 vss g1_9   g2_9   col_9  load8

* ---- segment 10 ---------------------------------------------------------------
XR_G1_10  g1_9   g1_10  Rparasitic R=0.66
XR_G2_10  g2_9   g2_10  Rparasitic R=0.66
XR_VR_10  vrst_9  vrst_10 Rparasitic R=0.84
XR_COL_10 col_9  col_10 Rparasitic R=30
XC_G1_10  g1_10  vss    cparasitic c=3.6f
XC_G2_10  g2_10  vss    cparasitic c=3.6f
XC_COL_10 col_10 vss    cparasitic c=12f
XK_G_10   g1_10  g2_10  cparasitic c=5f
XK_COL_10 g2_10  col_10 cparasitic c=2f
XROWS_10  vdd vrst_10 vss g1_10  g2_10  col_10 load8

* ---- segment 11 ---------------------------------------------------------------
XR_G1_11  g1_10  g1_11  Rparasitic R=0.66
XR_G2_11  g2_10  g2_11  Rparasitic R=0.66
XR_VR_11  vrst_10 vrst_11 Rparasitic R=0.84
XR_COL_11 col_10 col_11 Rparasitic R=30
XC_G1_11  g1_11  vss    cparasitic c=3.6f
XC_G2_11  g2_11  vss    cparasitic c=3.6f
XC_COL_11 col_11 vss    cparasitic c=12f
XK_G_11   g1_11  g2_11  cparasitic c=5f
XK_COL_11 g2_11  col_11 cparasitic c=2f
XROWS_11  vdd vrst_11 vss g1_11  g2_11  col_11 load8

* ---- segment 12 ---------------------------------------------------------------
XR_G1_12  g1_11  g1_12  Rparasitic R=0.66
XR_G2_12  g2_11  g2_12  Rparasitic R=0.66
XR_VR_12  vrst_11 vrst_12 Rparasitic R=0.84
XR_COL_12 col_11 col_12 Rparasitic R=30
XC_G1_12  g1_12  vss    cparasitic c=3.6f
XC_G2_12  g2_12  vss    cparasitic c=3.6f
XC_COL_12 col_12 vss    cparasitic c=12f
XK_G_12   g1_12  g2_12  cparasitic c=5f
XK_COL_12 g2_12  col_12 cparasitic c=2f
XROWS_12  vdd vrst_12 vss g1_12  g2_12  col_12 load8

* ---- segment 13 ---------------------------------------------------------------
XR_G1_13  g1_12  g1_13  Rparasitic R=0.66
XR_G2_13  g2_12  g2_13  Rparasitic R=0.66
XR_VR_13  vrst_12 vrst_13 Rparasitic R=0.84
XR_COL_13 col_12 col_13 Rparasitic R=30
XC_G1_13  g1_13  vss    cparasitic c=3.6f
XC_G2_13  g2_13  vss    cparasitic c=3.6f
XC_COL_13 col_13 vss    cparasitic c=12f
XK_G_13   g1_13  g2_13  cparasitic c=5f
XK_COL_13 g2_13  col_13 cparasitic c=2f
XROWS_13  vdd vrst_13 vss g1_13  g2_13  col_13 load8

* ---- segment 14 ---------------------------------------------------------------
XR_G1_14  g1_13  g1_14  Rparasitic R=0.66
XR_G2_14  g2_13  g2_14  Rparasitic R=0.66
XR_VR_14  vrst_13 vrst_14 Rparasitic R=0.84
XR_COL_14 col_13 col_14 Rparasitic R=30
XC_G1_14  g1_14  vss    cparasitic c=3.6f
XC_G2_14  g2_14  vss    cparasitic c=3.6f
XC_COL_14 col_14 vss    cparasitic c=12f
XK_G_14   g1_14  g2_14  cparasitic c=5f
XK_COL_14 g2_14  col_14 cparasitic c=2f
XROWS_14  vdd vrst_14 vss g1_14  g2_14  col_14 load8

* ---- segment 15 ---------------------------------------------------------------
XR_G1_15  g1_14  g1_15  Rparasitic R=0.66
XR_G2_15  g2_14  g2_15  Rparasitic R=0.66
XR_VR_15  vrst_14 vrst_15 Rparasitic R=0.84
XR_COL_15 col_14 col_15 Rparasitic R=30
XC_G1_15  g1_15  vss    cparasitic c=3.6f
XC_G2_15  g2_15  vss    cparasitic c=3.6f
XC_COL_15 col_15 vss    cparasitic c=12f
XK_G_15   g1_15  g2_15  cparasitic c=5f
XK_COL_15 g2_15  col_15 cparasitic c=2f
XROWS_15  vdd vrst_15 vss g1_15  g2_15  col_15 load8

* ---- segment 16 ---------------------------------------------------------------
XR_G1_16  g1_15  g1_16  Rparasitic R=0.66
XR_G2_16  g2_15  g2_16  Rparasitic R=0.66
XR_VR_16  vrst_15 vrst_16 Rparasitic R=0.84
XR_COL_16 col_15 col_16 Rparasitic R=30
XC_G1_16  g1_16  vss    cparasitic c=3.6f
XC_G2_16  g2_16  vss    cparasitic c=3.6f
XC_COL_16 col_16 vss    cparasitic c=12f
XK_G_16   g1_16  g2_16  cparasitic c=5f
XK_COL_16 g2_16  col_16 cparasitic c=2f

* ---- rows 120 to 125, idle ----------------------------------------------------
* Six idle rows fill the last segment; they are load8's devices at m=6.
XDM1  vrst_16  g1_16 vrst_16 vdd sg13_hv_pmos w=4.0u l=0.5u ng=1 m=6
+ as=1.20p ad=1.20p ps=4.60u pd=4.60u
XDM2  vrst_16  g2_16 vrst_16 vdd sg13_hv_pmos w=4.0u l=0.5u ng=1 m=6
+ as=1.20p ad=1.36p ps=4.60u pd=8.68u
XDMS  dfloat   vrst_16 col_16 vss  sg13_hv_nmos w=4.2u l=0.6u ng=1 m=6
+ as=1.43p ad=1.43p ps=9.08u pd=9.08u
XDMRS dfloat   vdd   vdd    vdd  sg13_hv_pmos w=2.0u l=0.5u ng=1 m=6
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- rows 126 and 127, live ---------------------------------------------------
XLIVE vdd vrst_16 vss g1_16 g2_16 prst0_n prst1_n rsel0_n rsel1_n col_16 pd0 pd1 pixel2

.ends column
