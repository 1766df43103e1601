* ciera_ind for the inductor crossing: halves coupled with k = 0.5, Q of 8 at 2.44 GHz
* The same lumped model as ip/ciera_ind.sp with a weaker spiral, so that the wake-up and the
* coupling check show what a user's inductor with looser halves and more loss does.
.subckt ciera_ind P N CT

* coupling between the halves
.param k_half=0.5

* winding halves, 2.5 nH differential; series loss Q of 16, shunt loss Q of 16
LP P XP {1.25n/(1+k_half)}
RP XP CT 1.198
RN CT XN 1.198
LN XN N {1.25n/(1+k_half)}
KPN LP LN {k_half}

* shunt loss
RPAR P N 613

.ends ciera_ind
