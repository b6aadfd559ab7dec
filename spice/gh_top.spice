* gustharvest top: leaf cells from xschem, the controller from synthesis
.subckt gh_top VP VN LX X YB M R VS VDD GND CODE2 CODE1 CODE0 RDY

* supply
xreference VS GND vref ibias_ldo ibias_zcd gh_reference
xldo VS VDD GND vref ibias_ldo RDY rdy_vs hold gh_ldo

* flip timing
xzcd VP VN VS VDD GND ibias_zcd zp zn rdy_vs gh_zcd
xctrl RDY zp zn done start mode2 linkoff VDD GND ctrl
xpulsegen start CODE2 CODE1 CODE0 VDD GND vref RDY mode2 pulse done gh_pulsegen

* mode control into the storage domain
xshift_mode mode2 VDD VS GND mode2_vs mode2_vs_b hold gh_levelshift
xshift_link linkoff VDD VS GND linkoff_vs linkoff_vs_b hold gh_levelshift

* power path
xbridge VP VN X YB M R VS GND mode2_vs mode2_vs_b linkoff_vs linkoff_vs_b gh_bridge
xsshi LX VN pulse VDD VS GND hold gh_sshi

* wire loads between blocks, estimated from a block pitch of about 100 um
xwire_vref vref GND cparasitic c=15f
xwire_ibias_ldo ibias_ldo GND cparasitic c=10f
xwire_ibias_zcd ibias_zcd GND cparasitic c=15f
xwire_zp zp GND cparasitic c=10f
xwire_zn zn GND cparasitic c=10f
xwire_start start GND cparasitic c=10f
xwire_done done GND cparasitic c=10f
xwire_pulse pulse GND cparasitic c=15f
xwire_mode2 mode2 GND cparasitic c=10f
xwire_linkoff linkoff GND cparasitic c=10f
xwire_mode2_vs mode2_vs GND cparasitic c=20f
xwire_mode2_vs_b mode2_vs_b GND cparasitic c=20f
xwire_linkoff_vs linkoff_vs GND cparasitic c=20f
xwire_linkoff_vs_b linkoff_vs_b GND cparasitic c=20f
xwire_rdy_vs rdy_vs GND cparasitic c=20f
xwire_hold hold GND cparasitic c=20f
.ends gh_top
