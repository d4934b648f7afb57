# Core layout: dummies that LVS kept

The first cut shared diffusion between each matched row and its end dummies, so a dummy had its gate on the rail but its source and drain on the diode node or OUT. The sign-off LVS drops a dummy only when every terminal sits on one net, so those dummies showed up as extra lvt and pfet devices and the match failed. The DAC's dummy rows shared their column's VBN gate and had the same problem. The pair and mirror dummies now stand on their own diffusion with every terminal on VSS or VDD. The bottom DAC dummy row has its own gate on VSS, and the top one, which must share its column's gate, has its source and drain tied to VBN too.
