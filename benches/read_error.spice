* read_error: worst input-referred error against vcm + G (Vrst - Vsig), with G in cds_gain, the
* hold pedestal and the largest column swing
let error = abs(vout - vref - cds_gain*(vrst - vsig))/cds_gain
let pedestal = abs(vout - vtrack)/cds_gain
let k = 0
while k < nreads
  let row_swing = 1e3*(vrst[k] - vsig[k])
  let row_error = 1e3*error[k]
  let row_out = vout[k]
  echo "row $&k swing $&row_swing mV hold node $&row_out V error $&row_error mV"
  let k = k + 1
end
if levels_ok > 0
  let error_mv = 1e3*vecmax(error)
  let pedestal_mv = 1e3*vecmax(pedestal)
  echo "error_mv = $&error_mv"
  echo "pedestal_mv = $&pedestal_mv"
  let swing_max_mv = 1e3*vecmax(vrst - vsig)
  echo "swing_max_mv = $&swing_max_mv"
end
