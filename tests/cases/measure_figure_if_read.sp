measure_figure_if_read: a figure that stands only when every read succeeded

va a 0 pwl(0 0 1u 1)
rload a 0 1k

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
tran 10n 1u
let reads_ok = 0
read_at v(a) 0.25u level reads_ok
read_at v(a) 2u late reads_ok
let error_mv = 1e3*abs(level - 0.2)

* every read
figure_if_read reads_ok 1 error_mv 1e3 error_read
echo "error_read = $&error_read"
* a read missing
figure_if_read reads_ok 2 error_mv 1e3 error_missing
echo "error_missing = $&error_missing"
* a margin fails low
figure_if_read reads_ok 2 error_mv -1e3 margin_missing
echo "margin_missing = $&margin_missing"
.endc
.end
