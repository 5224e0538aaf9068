* inl_fit: deviation of the held output from the line through the first and last rows, as a
* share of the output span in output_span, against the column swing
let swing = vrst - vsig
let output = vout - vref
let last = nreads - 1
let slope = (output[last] - output[0])/(swing[last] - swing[0])
let deviation = output - output[0] - slope*(swing - swing[0])
let k = 0
while k < nreads
  let row_swing = 1e3*swing[k]
  let row_deviation = 1e3*deviation[k]
  echo "row $&k swing $&row_swing mV deviation $&row_deviation mV"
  let k = k + 1
end
if levels_ok > 0
  let inl_pct = 100*vecmax(abs(deviation))/output_span
  echo "gain = $&slope"
  echo "inl_pct = $&inl_pct"
end
