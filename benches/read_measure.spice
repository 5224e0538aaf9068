* read_measure: per-read levels into vectors vrst, vsig, vout, vref and vtrack
* Needs nreads and first_row (the row index of the first read) set and a finished transient. Vrst is taken just before rst falls, Vsig and the
* held output after hold has fallen and its edge has settled, so the pedestal is included, and
* vtrack is the output just before hold falls. A failed measure keeps its old value, so each
* level starts at 1e30 and levels_ok drops to 0 if one is still there.
let vrst = vector(nreads)
let vsig = vector(nreads)
let vout = vector(nreads)
let vref = vector(nreads)
let vtrack = vector(nreads)
let levels_ok = 1
let k = 0
while k < nreads
  let t_rst = 4e-6*(k + first_row) + 0.99e-6
  let t_track = 4e-6*(k + first_row) + 3.59e-6
  let t_held = 4e-6*(k + first_row) + 3.65e-6
  let level_rst = 1e30
  let level_sig = 1e30
  let level_out = 1e30
  let level_vcm = 1e30
  let level_track = 1e30
  meas tran level_rst find v(col) at=$&t_rst
  meas tran level_sig find v(col) at=$&t_held
  meas tran level_out find v(out) at=$&t_held
  meas tran level_vcm find v(vcm) at=$&t_held
  meas tran level_track find v(out) at=$&t_track
  if abs(level_rst) + abs(level_sig) + abs(level_out) + abs(level_vcm) + abs(level_track) > 1e29
    echo "read_measure: a level of row $&k is missing"
    let levels_ok = 0
  end
  let vrst[k] = level_rst
  let vsig[k] = level_sig
  let vout[k] = level_out
  let vref[k] = level_vcm
  let vtrack[k] = level_track
  let k = k + 1
end
