.include scamp.spice
.subckt column VDD VSS VREF VREFOUT IREF RST RSTD SEL HOLD VHOLD VCLAMP PHI1X PHI1O TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT PD
xpixel COL RST RSTD SEL PD VDD VSS pixel
xload COL VBNS HOLD VHOLD VCLAMP VDD VSS colload
xbias IREF VBN VBNS VSS bias
xamp COL OUT VREF VREFOUT PHI1X PHI1O VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS scamp
.ends column
