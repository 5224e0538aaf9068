* read_measure: per-read levels into vectors vrst, vsig, vout and vref
* Needs nreads set and a finished transient. Vrst is taken just before rst falls, Vsig and the
* held output after hold has fallen and its edge has settled, so the pedestal is included.
let vrst = vector(nreads)
let vsig = vector(nreads)
let vout = vector(nreads)
let vref = vector(nreads)
let k = 0
while k < nreads
  let t_rst = 4e-6*k + 0.99e-6
  let t_held = 4e-6*k + 3.65e-6
  meas tran level_rst find v(col) at=$&t_rst
  meas tran level_sig find v(col) at=$&t_held
  meas tran level_out find v(out) at=$&t_held
  meas tran level_vcm find v(vcm) at=$&t_held
  let vrst[k] = level_rst
  let vsig[k] = level_sig
  let vout[k] = level_out
  let vref[k] = level_vcm
  let k = k + 1
end
