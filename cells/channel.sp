.subckt channel PD COL VR VS IREF RST SEL SHR SHS VDDL VDD VSS

* pixel
XPIXEL PD COL RESET_GATE RESET_DUMMY_GATE SELECT_GATE VBP VCP VCN VDD VSS pixel

* column source and sampling
XCOLSRC COL VBCOL VCCOL VDD colsrc
XCDS COL RESET_SAMPLE_GATE SIGNAL_SAMPLE_GATE VR VS VDD VSS cds

* bias
XBIAS IREF VBP VCP VCN VBCOL VCCOL VDD VSS bias

* reset drive
XBUFFER_RESET RESET_LOGIC RST VDDL VSS sg13g2_buf_1
XINVERT_RESET RESET_LOGIC_BAR RESET_LOGIC VDDL VSS sg13g2_inv_1
XSHIFT_RESET RESET_LOGIC RESET_LOGIC_BAR RESET_GATE RESET_GATE_BAR RESET_GATE_LATE VDDL VDD VSS lshift
XDRIVE_RESET_DUMMY RESET_GATE_BAR RESET_DUMMY_GATE VDD VSS dummy_drive

* select drive
XBUFFER_SELECT SELECT_LOGIC SEL VDDL VSS sg13g2_buf_1
XINVERT_SELECT SELECT_LOGIC_BAR SELECT_LOGIC VDDL VSS sg13g2_inv_1
XSHIFT_SELECT SELECT_LOGIC SELECT_LOGIC_BAR SELECT_GATE SELECT_GATE_BAR SELECT_GATE_LATE VDDL VDD VSS lshift

* reset sample drive
XBUFFER_RESET_SAMPLE RESET_SAMPLE_LOGIC SHR VDDL VSS sg13g2_buf_1
XINVERT_RESET_SAMPLE RESET_SAMPLE_LOGIC_BAR RESET_SAMPLE_LOGIC VDDL VSS sg13g2_inv_1
XSHIFT_RESET_SAMPLE RESET_SAMPLE_LOGIC RESET_SAMPLE_LOGIC_BAR RESET_SAMPLE_GATE RESET_SAMPLE_GATE_BAR
+ RESET_SAMPLE_GATE_LATE VDDL VDD VSS lshift

* signal sample drive
XBUFFER_SIGNAL_SAMPLE SIGNAL_SAMPLE_LOGIC SHS VDDL VSS sg13g2_buf_1
XINVERT_SIGNAL_SAMPLE SIGNAL_SAMPLE_LOGIC_BAR SIGNAL_SAMPLE_LOGIC VDDL VSS sg13g2_inv_1
XSHIFT_SIGNAL_SAMPLE SIGNAL_SAMPLE_LOGIC SIGNAL_SAMPLE_LOGIC_BAR SIGNAL_SAMPLE_GATE SIGNAL_SAMPLE_GATE_BAR
+ SIGNAL_SAMPLE_GATE_LATE VDDL VDD VSS lshift

* estimated wire loads
* The bias lines run from the bias block across the pixel and the column.
CWIRE_VBP VBP VSS 10f
CWIRE_VCP VCP VSS 10f
CWIRE_VCN VCN VSS 10f
CWIRE_VBCOL VBCOL VSS 5f
CWIRE_VCCOL VCCOL VSS 5f
CWIRE_RESET_GATE RESET_GATE VSS 5f
CWIRE_RESET_GATE_BAR RESET_GATE_BAR VSS 2f
CWIRE_RESET_DUMMY_GATE RESET_DUMMY_GATE VSS 5f
CWIRE_SELECT_GATE SELECT_GATE VSS 5f
CWIRE_RESET_SAMPLE_GATE RESET_SAMPLE_GATE VSS 3f
CWIRE_SIGNAL_SAMPLE_GATE SIGNAL_SAMPLE_GATE VSS 3f
CWIRE_RESET_LOGIC RESET_LOGIC VSS 2f
CWIRE_RESET_LOGIC_BAR RESET_LOGIC_BAR VSS 2f
CWIRE_SELECT_LOGIC SELECT_LOGIC VSS 2f
CWIRE_SELECT_LOGIC_BAR SELECT_LOGIC_BAR VSS 2f
CWIRE_RESET_SAMPLE_LOGIC RESET_SAMPLE_LOGIC VSS 2f
CWIRE_RESET_SAMPLE_LOGIC_BAR RESET_SAMPLE_LOGIC_BAR VSS 2f
CWIRE_SIGNAL_SAMPLE_LOGIC SIGNAL_SAMPLE_LOGIC VSS 2f
CWIRE_SIGNAL_SAMPLE_LOGIC_BAR SIGNAL_SAMPLE_LOGIC_BAR VSS 2f

.ends channel
