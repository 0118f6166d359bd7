.subckt bias IREF VBP VCP VCN VBCOL VCCOL VDD VSS

* reference
* The reference and the four sinks are 0.5/4 fingers in one row, each a pair about its drain, in
* the order bp, reference, cp, bcol, reference, ccol. The reference's four fingers take the 1 uA
* and each sink's two carry 0.5 uA. The reference cascode stands in two halves over its pairs.
XMreference_cascode_left IREF IREF reference_tail VSS sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreference_cascode_right IREF IREF reference_tail VSS sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreference_left reference_tail reference_tail VSS VSS sg13_hv_nmos w=1u l=4u ng=2 m=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMreference_right reference_tail reference_tail VSS VSS sg13_hv_nmos w=1u l=4u ng=2 m=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMmirror_dummy_left VSS VSS VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=0.88u
XMmirror_dummy_right VSS VSS VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.095p ps=1.68u pd=0.88u

* load gate VBP
XMsink_bp sink_bp reference_tail VSS VSS sg13_hv_nmos w=1u l=4u ng=2 m=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMsink_bp_cascode VBP IREF sink_bp VSS sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one unit of the amplifier load and its cascode
XMload_replica_cascode VBP VCP load_replica VDD sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The load replica and the VCN source share one diffusion with a dummy at each end.
XMload_replica load_replica VBP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
XMload_dummy load_replica load_replica load_replica VDD sg13_hv_pmos w=1u l=5u ng=1 m=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
XCbp VDD VBP cap_cmim w=40u l=40u

* load cascode gate VCP
XMsink_cp sink_cp reference_tail VSS VSS sg13_hv_nmos w=1u l=4u ng=2 m=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMsink_cp_cascode VCP IREF sink_cp VSS sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a wide diode near threshold leaves about 0.7 V across the load, above its 0.3 V saturation voltage
XMload_drop load_drop load_drop VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcp_replica VCP VCP load_drop VDD sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCcp VCP VSS cap_cmim w=10u l=10u

* input cascode gate VCN
XMsource_cn source_cn VBP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
XMsource_cn_dummy source_cn source_cn source_cn VDD sg13_hv_pmos w=1u l=5u ng=1 m=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
XMsource_cn_cascode VCN VCP source_cn VDD sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one third of the amplifier cascode at its current density
XMcn_replica VCN VCN input_drain VSS sg13_hv_nmos w=4u l=5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long device in triode under the replica, gate on VCN, holds the input drain at 0.25 to 0.28 V over the corners
XMinput_drain input_drain VCN VSS VSS sg13_hv_nmos w=0.5u l=7u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCcn VCN VSS cap_cmim w=10u l=10u

* column source gate VBCOL
XMsink_bcol sink_bcol reference_tail VSS VSS sg13_hv_nmos w=1u l=4u ng=2 m=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMsink_bcol_cascode VBCOL IREF sink_bcol VSS sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one quarter of the column source, in one diffusion with a dummy at each end as the source is drawn
XMcolumn_replica_cascode VBCOL VCCOL column_replica VDD sg13_hv_pmos w=6u l=1u ng=1 m=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XMcolumn_replica column_replica VBCOL VDD VDD sg13_hv_pmos w=6u l=1u ng=1 m=1 as=1.14p ad=1.14p ps=6.38u pd=6.38u
XMcolumn_dummy_supply VDD VDD VDD VDD sg13_hv_pmos w=6u l=1u ng=1 m=1 as=2.04p ad=1.14p ps=12.68u pd=6.38u
XMcolumn_dummy_bias VBCOL VBCOL VBCOL VDD sg13_hv_pmos w=6u l=1u ng=1 m=1 as=1.14p ad=2.04p ps=6.38u pd=12.68u
XCbcol VDD VBCOL cap_cmim w=40u l=40u

* column cascode gate VCCOL
XMsink_ccol sink_ccol reference_tail VSS VSS sg13_hv_nmos w=1u l=4u ng=2 m=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMsink_ccol_cascode VCCOL IREF sink_ccol VSS sg13_hv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.11 V across the column source, 0.15 V at the wcs sheet, keeps its compliance under 0.3 V
XRcolumn_drop VDD column_drop VSS rhigh w=0.5u l=67u
XMccol_replica VCCOL VCCOL column_drop VDD sg13_hv_pmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCccol VCCOL VDD cap_cmim w=10u l=10u

.ends bias
