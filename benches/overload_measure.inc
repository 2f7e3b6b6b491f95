* RECOVERY
meas tran rest avg v(out) from=40n to=50n
let out_error = abs(v(out) - rest)/rest
let after_ns = time*1e9 - 52
meas tran recovery_ns find after_ns when out_error=0.01 cross=last from=52n to=1.05u
meas tran error_10ns find out_error at=62n
let error_at_10ns_pct = error_10ns*100
echo "error_at_10ns_pct = $&error_at_10ns_pct"
