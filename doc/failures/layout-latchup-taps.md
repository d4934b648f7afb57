# Core layout: diffusion too far from a tap

Magic's full rules flagged the middle of the pair, the mirror and the DAC array (LU.2 and LU.3), because the rings alone left those diffusions more than 15 um from a tap. The rings span the whole 43 um width. A tap strip now runs beside each side of the pair and the mirror rows, and the DAC has a tap row along each side of its array. The matched rows were also narrowed (0.45 um inner strips, 0.3 um outer dummy strips) until every point sat under 15 um from a tap contact. KLayout's deck has no such rule, so it passed the first cut.
