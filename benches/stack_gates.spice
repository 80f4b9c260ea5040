* pass_stack's loads on the control path, for the block benches

* The control blocks see the pass stack only through gates and one rhigh
* string: the CON, BOOST and PUON switches and the rail discharge's DISON
* switch, the VBN-gated sinks, and RV1 and RV2 from VCTL. Each device here
* copies a stack device's gate with its channel at VSS.

.subckt stack_gates VCTL VSS VBN CON BOOST PUON DISON

* load CON: the three pull-down switches
xcon1 VSS CON VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
xcon2 VSS CON VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
xcon3 VSS CON VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1

* load BOOST: the three boost switches
xbst1 VSS BOOST VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
xbst2 VSS BOOST VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
xbst3 VSS BOOST VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1

* load PUON and DISON: the pull-up sink switch and the discharge switch
xpuon VSS PUON VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
xdison VSS DISON VSS VSS sg13_hv_nmos w=6u l=2u ng=1

* load VBN: three hold sinks, three boost sinks and the pull-up sink
xhold1 VSS VBN VSS VSS sg13_hv_nmos w=8u l=4u ng=1
xhold2 VSS VBN VSS VSS sg13_hv_nmos w=8u l=4u ng=1
xhold3 VSS VBN VSS VSS sg13_hv_nmos w=8u l=4u ng=1
xboost1 VSS VBN VSS VSS sg13_hv_nmos w=20u l=4u ng=2
xboost2 VSS VBN VSS VSS sg13_hv_nmos w=20u l=4u ng=2
xboost3 VSS VBN VSS VSS sg13_hv_nmos w=20u l=4u ng=2
xpusink VSS VBN VSS VSS sg13_hv_nmos w=20u l=4u ng=2

* load VCTL: RV1 and RV2 to the rail, whose end sits at VSS as when the switch blocks
xrv1 VCTL KD VSS rhigh w=0.5e-6 l=700e-6 m=1 b=0
xrv2 KD VSS VSS rhigh w=0.5e-6 l=700e-6 m=1 b=0

.ends stack_gates
