.include references.spice

* COLUMN
xcolumn vdd vss vref vrefout iref rst rstd sel hold vhold vclamp phi1x phi1o trim5 trim4 trim3 trim2 trim1 trim0 out pd column
.include ../../cells/column.spice
