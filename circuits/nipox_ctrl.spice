* nipox enable, power-down and code latch logic

.subckt nipox_ctrl VDDC VSS EN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CORE_ON REF_ON C0 C1 C2 C3 C4

* power-down decode
xref_on PD VSS VSS VDDC VDDC REF_ON sky130_fd_sc_hd__inv_2 $ x2 drives a level shifter and the latch reset

* arming latch
* d is tied to vddc, so the latch sets only while en is low after pd is released
xarmed VDDC EN REF_ON VSS VSS VDDC VDDC armed sky130_fd_sc_hd__dlrtn_1 $ x1 drives one nand2 input

* core enable
* nand and wide inverter in place of and2_4, which took 7.7 ns into the 0.15 pf on core_on at ss and -40 c
xcore_on_b EN armed VSS VSS VDDC VDDC core_on_b sky130_fd_sc_hd__nand2_8 $ x8 drives the clkinv_16 input
xcore_on core_on_b VSS VSS VDDC VDDC CORE_ON sky130_fd_sc_hd__clkinv_16 $ x16 drives the footer taper, a shifter and five latch gates

* code latch
xcode0 TRIM0 CORE_ON VSS VSS VDDC VDDC C0 sky130_fd_sc_hd__dlxtn_1 $ x1 drives 20 fF and one pull driver
xcode1 TRIM1 CORE_ON VSS VSS VDDC VDDC C1 sky130_fd_sc_hd__dlxtn_1 $ x1 drives 20 fF and one pull driver
xcode2 TRIM2 CORE_ON VSS VSS VDDC VDDC C2 sky130_fd_sc_hd__dlxtn_1 $ x1 drives 20 fF and one pull driver
xcode3 TRIM3 CORE_ON VSS VSS VDDC VDDC C3 sky130_fd_sc_hd__dlxtn_1 $ x1 drives 20 fF and one pull driver
xcode4 TRIM4 CORE_ON VSS VSS VDDC VDDC C4 sky130_fd_sc_hd__dlxtn_1 $ x1 drives 20 fF and one pull driver

.ends nipox_ctrl
