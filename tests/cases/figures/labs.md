# A labs table in the format tools/labs_table writes, with made-up numbers (figures tests)

| lab | gate | sites | MHz | corner | Emax (fJ) | Emin (fJ) | Eav (fJ) | %NED | %NSD | paper Emax | paper Emin | paper Eav | paper %NED | paper %NSD |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | WCS-QuAL NOT/BUF | 9 | 10 | tt | 5.01 | 5.00 | 5.005 | 0.2 | 0.1 | 2.486 | 2.473 | 2.479 | 0.523 | 0.281 |
| 1 | WCS-QuAL NOT/BUF | 9 | 10 | ss | 6.01 | 6.00 | 6.005 | 0.3 | 0.1 |  | | | | |
| 4 | WCS-QuAL AND2/NAND2 | 26 | 10 | tt | FAIL: cycle 3: OUT at 0.4 V, wanted high | | | | | | | | | |

## A later table with columns of its own (read with its own header, not the first table's)

| pattern | ours peak (uA) | ours mean (uA) | paper ADCL (uA) |
|---|---|---|---|
| 00 | 1.0 | 0.5 | 3.0 |

| gate | MHz | corner | %NED | sites |
|---|---|---|---|---|
| WCS-QuAL XOR2/XNOR2 | 10 | tt | 0.07 | 26 |
