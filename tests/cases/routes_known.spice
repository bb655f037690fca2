* A hand-written extraction with resistance, for tests/test_routes.py: two fingers of one
* cascode device, Magic's sub-node names (NET__SUFFIX). Known answers:
*   dl pin to the drains:   1 + (2 || 2)     = 2.0 ohm
*   s2 pin to the sources:  0.5 || 1.5       = 0.375 ohm
*   vcas plate to the gates: 3.0 ohm (the gates tied as one set: the 3 ohm between them carries nothing)
.subckt wisla_core dl s2 vss
Rw0 dl dl__n1 1
Rw1 dl__n1 dl__t1 2
Rw2 dl__n1 dl__t2 2
Rw3 s2 s2__t1 0.5
Rw4 s2 s2__t2 1.5
Rw5 vcas__c vcas__t1 3
Rw6 vcas__t1 vcas__t2 3
X0 dl__t1 vcas__t1 s2__t1 vss sg13_lv_nmos w=4u l=0.13u
X1 dl__t2 vcas__t2 s2__t2 vss sg13_lv_nmos w=4u l=0.13u
X2 vcas__c vss cap_cmim w=36.3u l=36.3u
C0 dl vss 1f
.ends wisla_core
