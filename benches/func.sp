tia func: 2 Gb/s PRBS7 photocurrent between 0 and 100 uA
.include spice/tia_top.spice
.include benches/fixture.inc
.param code=8

* mean photocurrent
ipd 0 in dc 50u

* PRBS7 from seed 0x7f, 318 bits of 500 ps with 50 ps edges, starting at the mean
idata 0 in pwl(
+ 0 0  0.05n -50u  3n -50u  3.05n 50u
+ 3.5n 50u  3.55n -50u  6n -50u  6.05n 50u
+ 7n 50u  7.05n -50u  9n -50u  9.05n 50u
+ 9.5n 50u  9.55n -50u  10n -50u  10.05n 50u
+ 10.5n 50u  10.55n -50u  12n -50u  12.05n 50u
+ 14n 50u  14.05n -50u  15n -50u  15.05n 50u
+ 15.5n 50u  15.55n -50u  17n -50u  17.05n 50u
+ 17.5n 50u  17.55n -50u  18n -50u  18.05n 50u
+ 19n 50u  19.05n -50u  20n -50u  20.05n 50u
+ 21.5n 50u  21.55n -50u  22n -50u  22.05n 50u
+ 22.5n 50u  22.55n -50u  23n -50u  23.05n 50u
+ 23.5n 50u  23.55n -50u  24.5n -50u  24.55n 50u
+ 27n 50u  27.05n -50u  27.5n -50u  27.55n 50u
+ 28n 50u  28.05n -50u  30n -50u  30.05n 50u
+ 31.5n 50u  31.55n -50u  33n -50u  33.05n 50u
+ 33.5n 50u  33.55n -50u  34.5n -50u  34.55n 50u
+ 35n 50u  35.05n -50u  36n -50u  36.05n 50u
+ 37n 50u  37.05n -50u  37.5n -50u  37.55n 50u
+ 38.5n 50u  38.55n -50u  39n -50u  39.05n 50u
+ 39.5n 50u  39.55n -50u  40n -50u  40.05n 50u
+ 41n 50u  41.05n -50u  41.5n -50u  41.55n 50u
+ 43.5n 50u  43.55n -50u  44n -50u  44.05n 50u
+ 45n 50u  45.05n -50u  46.5n -50u  46.55n 50u
+ 47.5n 50u  47.55n -50u  48n -50u  48.05n 50u
+ 48.5n 50u  48.55n -50u  49.5n -50u  49.55n 50u
+ 50n 50u  50.05n -50u  50.5n -50u  50.55n 50u
+ 52n 50u  52.05n -50u  52.5n -50u  52.55n 50u
+ 54n 50u  54.05n -50u  55n -50u  55.05n 50u
+ 56n 50u  56.05n -50u  57n -50u  57.05n 50u
+ 57.5n 50u  57.55n -50u  58n -50u  58.05n 50u
+ 58.5n 50u  58.55n -50u  59n -50u  59.05n 50u
+ 59.5n 50u  59.55n -50u  60n -50u  60.05n 50u
+ 63.5n 50u  63.55n -50u  66.5n -50u  66.55n 50u
+ 67n 50u  67.05n -50u  69.5n -50u  69.55n 50u
+ 70.5n 50u  70.55n -50u  72.5n -50u  72.55n 50u
+ 73n 50u  73.05n -50u  73.5n -50u  73.55n 50u
+ 74n 50u  74.05n -50u  75.5n -50u  75.55n 50u
+ 77.5n 50u  77.55n -50u  78.5n -50u  78.55n 50u
+ 79n 50u  79.05n -50u  80.5n -50u  80.55n 50u
+ 81n 50u  81.05n -50u  81.5n -50u  81.55n 50u
+ 82.5n 50u  82.55n -50u  83.5n -50u  83.55n 50u
+ 85n 50u  85.05n -50u  85.5n -50u  85.55n 50u
+ 86n 50u  86.05n -50u  86.5n -50u  86.55n 50u
+ 87n 50u  87.05n -50u  88n -50u  88.05n 50u
+ 90.5n 50u  90.55n -50u  91n -50u  91.05n 50u
+ 91.5n 50u  91.55n -50u  93.5n -50u  93.55n 50u
+ 95n 50u  95.05n -50u  96.5n -50u  96.55n 50u
+ 97n 50u  97.05n -50u  98n -50u  98.05n 50u
+ 98.5n 50u  98.55n -50u  99.5n -50u  99.55n 50u
+ 100.5n 50u  100.55n -50u  101n -50u  101.05n 50u
+ 102n 50u  102.05n -50u  102.5n -50u  102.55n 50u
+ 103n 50u  103.05n -50u  103.5n -50u  103.55n 50u
+ 104.5n 50u  104.55n -50u  105n -50u  105.05n 50u
+ 107n 50u  107.05n -50u  107.5n -50u  107.55n 50u
+ 108.5n 50u  108.55n -50u  110n -50u  110.05n 50u
+ 111n 50u  111.05n -50u  111.5n -50u  111.55n 50u
+ 112n 50u  112.05n -50u  113n -50u  113.05n 50u
+ 113.5n 50u  113.55n -50u  114n -50u  114.05n 50u
+ 115.5n 50u  115.55n -50u  116n -50u  116.05n 50u
+ 117.5n 50u  117.55n -50u  118.5n -50u  118.55n 50u
+ 119.5n 50u  119.55n -50u  120.5n -50u  120.55n 50u
+ 121n 50u  121.05n -50u  121.5n -50u  121.55n 50u
+ 122n 50u  122.05n -50u  122.5n -50u  122.55n 50u
+ 123n 50u  123.05n -50u  123.5n -50u  123.55n 50u
+ 127n 50u  127.05n -50u  130n -50u  130.05n 50u
+ 130.5n 50u  130.55n -50u  133n -50u  133.05n 50u
+ 134n 50u  134.05n -50u  136n -50u  136.05n 50u
+ 136.5n 50u  136.55n -50u  137n -50u  137.05n 50u
+ 137.5n 50u  137.55n -50u  139n -50u  139.05n 50u
+ 141n 50u  141.05n -50u  142n -50u  142.05n 50u
+ 142.5n 50u  142.55n -50u  144n -50u  144.05n 50u
+ 144.5n 50u  144.55n -50u  145n -50u  145.05n 50u
+ 146n 50u  146.05n -50u  147n -50u  147.05n 50u
+ 148.5n 50u  148.55n -50u  149n -50u  149.05n 50u
+ 149.5n 50u  149.55n -50u  150n -50u  150.05n 50u
+ 150.5n 50u  150.55n -50u  151.5n -50u  151.55n 50u
+ 154n 50u  154.05n -50u  154.5n -50u  154.55n 50u
+ 155n 50u  155.05n -50u  157n -50u  157.05n 50u
+ 158.5n 50u  158.55n -50u
+ )

.control
tran 2p 159n 0 10p
let d = v(outp)-v(outn)
wrdata func.wrdata d
.endc
.end
