* Reference pin's current, time average over the record (included after the transient)
meas tran iref_pin_avg avg v.xref.vpin#branch
let iref_pin_na = 1e9*iref_pin_avg
echo "iref_pin_na = $&iref_pin_na"
