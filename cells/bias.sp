.subckt bias IREF VBP VCP VCN VBCOL VCCOL VDD VSS

* reference
* two 1/4 fingers take the 1 uA, each output unit carries 0.5 uA
XMreference_cascode IREF IREF reference_tail VSS sg13_hv_nmos w=2u l=2u ng=2 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMreference reference_tail reference_tail VSS VSS sg13_hv_nmos w=2u l=4u ng=2 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* load gate VBP
XMsink_bp sink_bp reference_tail VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink_bp_cascode VBP IREF sink_bp VSS sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one unit of the amplifier load and its cascode
XMload_replica_cascode VBP VCP load_replica VDD sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload_replica load_replica VBP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCbp VDD VBP cap_cmim w=40u l=40u

* load cascode gate VCP
XMsink_cp sink_cp reference_tail VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink_cp_cascode VCP IREF sink_cp VSS sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a wide diode near threshold leaves about 0.7 V across the load, above its 0.3 V saturation voltage
XMload_drop load_drop load_drop VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcp_replica VCP VCP load_drop VDD sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCcp VCP VSS cap_cmim w=10u l=10u

* input cascode gate VCN
XMsource_cn source_cn VBP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsource_cn_cascode VCN VCP source_cn VDD sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one third of the amplifier cascode at its current density
XMcn_replica VCN VCN input_drain VSS sg13_hv_nmos w=4u l=5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long device in triode under the replica, gate on VCN, holds the input drain at 0.25 to 0.28 V over the corners
XMinput_drain input_drain VCN VSS VSS sg13_hv_nmos w=0.5u l=7u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCcn VCN VSS cap_cmim w=10u l=10u

* column source gate VBCOL
XMsink_bcol sink_bcol reference_tail VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink_bcol_cascode VBCOL IREF sink_bcol VSS sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one quarter of the column source
XMcolumn_replica_cascode VBCOL VCCOL column_replica VDD sg13_hv_pmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMcolumn_replica column_replica VBCOL VDD VDD sg13_hv_pmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCbcol VDD VBCOL cap_cmim w=40u l=40u

* column cascode gate VCCOL
XMsink_ccol sink_ccol reference_tail VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink_ccol_cascode VCCOL IREF sink_ccol VSS sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.11 V across the column source, 0.15 V at the wcs sheet, keeps its compliance under 0.3 V
XRcolumn_drop VDD column_drop VSS rhigh w=0.5u l=67u
XMccol_replica VCCOL VCCOL column_drop VDD sg13_hv_pmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCccol VCCOL VDD cap_cmim w=10u l=10u

* estimated wire load
Ctail reference_tail VSS 2f
Cload_replica load_replica VSS 2f
Cload_drop load_drop VSS 2f
Csource_cn source_cn VSS 2f
Cinput_drain input_drain VSS 2f
Ccolumn_replica column_replica VSS 2f
Ccolumn_drop column_drop VSS 2f
.ends bias
