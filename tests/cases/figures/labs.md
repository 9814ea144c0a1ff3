# A labs table in the format tools/labs_table writes, with made-up numbers (figures tests)

| lab | gate | sites | MHz | corner | Emax (fJ) | Emin (fJ) | Eav (fJ) | %NED | %NSD | paper Emax | paper Emin | paper Eav | paper %NED | paper %NSD |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | WCS-QuAL NOT/BUF | 9 | 10 | tt | 5.01 | 5.00 | 5.005 | 0.2 | 0.1 | 2.486 | 2.473 | 2.479 | 0.523 | 0.281 |
| 1 | WCS-QuAL NOT/BUF | 9 | 10 | ss | 6.01 | 6.00 | 6.005 | 0.3 | 0.1 |  | | | | |
| 4 | WCS-QuAL AND2/NAND2 | 26 | 10 | tt | FAIL: cycle 3: OUT at 0.4 V, wanted high | | | | | | | | | |
