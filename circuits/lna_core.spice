* lna_core: folded-cascode LNA core with gate-driven IM3-cancelling aux
.subckt lna_core g s1 x y ybias rfout vb1 vb2 vaux vdd vss

* input device
* M1 at 2.5 mA sits at gm/ID of about 11 (gm 28 mS, Cgg about 175 fF).
* Cex is kept small because every femtofarad on the gate costs gain at this current.
XCin g gate cap_cmim w=36u l=36u
* Rb1 is kept short on purpose. Near 1.3 GHz Cgd into the inductive fold node made the
* input resistance negative at ss_cold (K below 1), and the shunt loss of a short Rb1
* adds about 7 ohm in series there while costing under 0.05 dB of NF at 5.2 GHz.
XRb1 vb1 gate vss rhigh w=0.5u l=4u
XM1 x gate s1 vss sg13_lv_nmos w=150u l=0.13u ng=30
XCex gate s1 cap_cmim w=3.5u l=3.5u

* folded common gate
* M2 is wide for a low Vsd,sat, since the swing at y sets the output-side IM3.
XM2 y vb2 x vdd sg13_lv_pmos w=200u l=0.13u ng=40

* aux device, four units
XCc x auxg cap_cmim w=8u l=8u
XRaux vaux auxg vss rhigh w=0.5u l=20u
XM3a y auxg vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XM3b y auxg vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XM3c y auxg vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XM3d y auxg vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* output coupling and ybias
* M4 runs near weak inversion (gm/ID about 19) so that y stays near 0.55 V at 1.08 V and cold, where
* M2's drain headroom limits IM3. A wider M4 drops y far enough at ff_hot for the aux
* to leave saturation.
XCo y rfout cap_cmim w=11u l=11u
XM4 ybias ybias vss vss sg13_lv_nmos w=600u l=0.13u ng=120
XCyb ybias vss cap_cmim w=36u l=36u

* bias decoupling
XCb1 vb1 vss cap_cmim w=20u l=20u
XCb2 vb2 vdd cap_cmim w=36u l=36u

* wire loads
XPg g vss cparasitic c=20f
XPs1 s1 vss cparasitic c=10f
XPx x vss cparasitic c=20f
XPy y vss cparasitic c=20f
.ends lna_core
