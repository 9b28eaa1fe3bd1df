# Mismatch of the reading

Method text.

## Contributions of a test

Run: a test script, 10 samples a row, tt, schematic.

| devices with mismatch | sigma of reading | mean | range |
| --- | --- | --- | --- |
| all devices | 2.25 % | -0.10 % | -3.50 to +3.25 % |
| vintar_vi | 1.25 % | +0.75 % | -1.00 to +2.75 % |

The text after the table is not copied.

## Another section
