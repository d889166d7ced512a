* ==============================================================================
* transfer.sp: CDS transfer of pixel 1 on the cds bench's circuit (deck body)
* ==============================================================================
* model/bench.py writes the deck around this body: the corner's header, the
* cells, then the circuit of benches/cds.sp as it stands (everything above
* its .control: the column with its RC G lines driven through 50 ohm, the
* decoupling, the read-out path), then .csparam nlev. So the model is fitted
* to, and compared with, the very transfer the INL row judges.
*
* The light is the cds bench's: istep is scaled by the same two short runs so
* that level 10 stores 0.9 V, and level k of nlev draws 10 k/(nlev - 1)
* istep for texp. Each level is read at pixel 1's own hold time.

.csparam t_sig   = {tp1 + 10*tclk + tedge/2}
.csparam texp_v  = {texp}

.control
set num_threads=1
shell rm -f transfer_times.txt transfer_level_*

* ---- the cds bench's light scaling ----
alterparam level = 0
reset
tran 0.5n $&t_after
let dark = -1
meas tran dark find v(xcol.xlive.sn1) at=$&t_after
set dark_v = "$&dark"
alterparam level = 10
reset
tran 0.5n $&t_after
let bright = -1
meas tran bright find v(xcol.xlive.sn1) at=$&t_after
set bright_v = "$&bright"
if ($dark_v < 0) | ($bright_v < 0) | ($dark_v - $bright_v < 0.1)
  echo "transfer: the light scaling runs failed"
  quit 1
end
let step = istep_first*0.9/($dark_v - $bright_v)
alterparam istep = $&step

echo "t_before $&t_before" >  transfer_times.txt
echo "t_after $&t_after"   >> transfer_times.txt
echo "t_quiet $&t_quiet"   >> transfer_times.txt
echo "t_close $&t_close"   >> transfer_times.txt
echo "t_sig $&t_sig"       >> transfer_times.txt
echo "t_rst $&t_read"      >> transfer_times.txt
echo "istep $&step"        >> transfer_times.txt
echo "texp $&texp_v"       >> transfer_times.txt
destroy all
setplot const

let k = 0
while k < nlev
  let lv = 10*k/(nlev - 1)
  alterparam level = $&lv
  reset
* Steps of at most 2 ns, not the cds bench's 0.5 ns: the read-out's out
* moved by 0.06 mV at most (doc/failures.md 6.8), and the model bench's
* planted fault reruns this deck at every corner in turn.
  tran 0.5n $&t_stop 0 2n
  wrdata transfer_level_$&k v(xcol.xlive.sn1) v(col) v(out)
  destroy all
  setplot const
  let k = k + 1
end
.endc
