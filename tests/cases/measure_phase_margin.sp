measure_phase_margin: phase margin of ideal opened loops

* LOOP GAINS
* Each loop gain is v(tK) for 1 V at its input: a dc gain in a VCVS and
* poles in RC sections buffered by unit VCVSs. The margins follow by hand:
*   t1: 100, pole 1 kHz; unity at 99.995 kHz, margin 90.573 deg
*   t2: 1000, poles 1 kHz and 1 MHz; unity at 786.15 kHz, margin 51.900 deg
*   t3: 1000, poles 1 kHz, 1 MHz and 1 MHz; unity at 682.33 kHz, margin 21.470 deg
*   t4: 0.5, pole 1 kHz; never reaches unity
vin in 0 dc 0 ac 1
e1 a1 0 in 0 100
r1 a1 t1 159.155k
c1 t1 0 1n
e2 a2 0 in 0 1000
r2 a2 b2 159.155k
c2 b2 0 1n
e2b c2n 0 b2 0 1
r2b c2n t2 159.155
c2b t2 0 1n
e3 a3 0 in 0 1000
r3 a3 b3 159.155k
c3 b3 0 1n
e3b c3n 0 b3 0 1
r3b c3n d3 159.155
c3b d3 0 1n
e3c e3n 0 d3 0 1
r3c e3n t3 159.155
c3c t3 0 1n
e4 a4 0 in 0 0.5
r4 a4 t4 159.155k
c4 t4 0 1n

.control
set num_threads=1
* measurements of benches/measure, called by name
setcs sourcepath = ( $ROOT/benches/measure )
ac dec 50 1 100meg
let loops_read = 0
let t1 = v(t1)
let t2 = v(t2)
let t3 = v(t3)
let t4 = v(t4)
phase_margin t1 margin_one gain_one loops_read
phase_margin t2 margin_two gain_two loops_read
phase_margin t3 margin_three gain_three loops_read
echo "margin_one = $&margin_one"
echo "gain_one = $&gain_one"
echo "margin_two = $&margin_two"
echo "gain_two = $&gain_two"
echo "margin_three = $&margin_three"
echo "loops_read = $&loops_read"

* OPEN LOOP
* no unity-gain crossing, so the margin fails and the loop is not counted
let open_read = 0
phase_margin t4 margin_open gain_open open_read
echo "margin_open = $&margin_open"
echo "gain_open = $&gain_open"
echo "open_read = $&open_read"

* MISSING LOOP
let missing_read = 0
phase_margin nowhere margin_missing gain_missing missing_read
echo "margin_missing = $&margin_missing"
echo "missing_read = $&missing_read"

* INVERTED LOOP
* positive feedback fails and is not counted
let inverted = -t1
let inverted_read = 0
phase_margin inverted margin_inverted gain_inverted inverted_read
echo "margin_inverted = $&margin_inverted"
echo "gain_inverted = $&gain_inverted"
echo "inverted_read = $&inverted_read"
.endc
.end
