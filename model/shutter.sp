* ==============================================================================
* shutter.sp: window runs on the channel's driver and column (deck body)
* ==============================================================================
* model/bench.py writes the deck around this body: the corner's header, the
* cells, .param tw, tsettle and dark_only, the circuit of
* benches/shutter_sweep.inc as it stands (everything above its .control:
* shdrv_pre, shdrv_out, decap, the column with pixel2 at its far end, both
* live photodiodes lit by benches/light.inc), then the run plan as .csparam
* nrun and, for run k, tw_k (command window), tp_k (light after drn's
* command), qon_k (1 lit, 0 dark) and tstop_k.
*
* Each run writes shutter_run_k (far-row G1 and G2, M1's threshold level,
* both photodiodes and storage nodes) and a line "k topen tw tread" to
* shutter_times.txt; model/bench.py takes the edges, the swallow, the
* large-signal share and drain and the stored levels from them.

.control
set num_threads=1
shell rm -f shutter_times.txt shutter_run_*
let k = 0
while k < nrun
  let twk = tw_$&k
  let tpk = tp_$&k
  let qonk = qon_$&k
  let stopk = tstop_$&k
  alterparam tw = $&twk
  alterparam tp = $&tpk
  alterparam qon = $&qonk
  reset
  let treadk = topen + twk + tgap + tsettle
  echo "$&k $&topen $&twk $&treadk" >> shutter_times.txt
  tran 2p $&stopk 0 10p
  wrdata shutter_run_$&k v(xcol.g1_16) v(xcol.g2_16) v(vt_g) v(pd0) v(pd1) v(xcol.xlive.sn0) v(xcol.xlive.sn1)
  destroy all
  setplot const
  let k = k + 1
end
.endc
