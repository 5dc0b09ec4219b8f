# Netlists that dp12t.proof must refuse

[[case]]
name = "proof_width_garbled"
command = "{python} -m dp12t.proof tests/cases/proof/FA_X2_width_garbled.cdl FA_X2"
says = "FA_X2_width_garbled.cdl:5: MN2: W=0.7x4u is not a number with a unit"

[[case]]
name = "proof_width_empty"
command = "{python} -m dp12t.proof tests/cases/proof/FA_X2_width_empty.cdl FA_X2"
says = "FA_X2_width_empty.cdl:18: MN8: W has no value"

[[case]]
name = "proof_m_zero"
command = "{python} -m dp12t.proof tests/cases/proof/FA_X2_m_zero.cdl FA_X2"
says = "FA_X2_m_zero.cdl:17: MN7: m=0 is not a positive whole number"
