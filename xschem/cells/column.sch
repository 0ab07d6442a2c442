v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column slice: sense_amp between two open bitlines of 64 cells and a dummy cell each} -400 -760 0 0 0.3 0.3 {}
T {Each dummy pair holds the dummy cell on its dummy word line and one unused cell held off on VWLL} -400 -730 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=VWLL}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=PLATE}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=BLL}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=BLR}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=WLL[63:0]}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=WLR[63:0]}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=DWL}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=DWR}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=PRE}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=EQ}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=SENSE_SMALL}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=SENSE_LARGE}
C {ipin.sym} -400 -180 0 0 {name=p15 lab=WE}
C {ipin.sym} -400 -150 0 0 {name=p16 lab=DIN}
C {ipin.sym} -400 -120 0 0 {name=p17 lab=VR}
C {opin.sym} -400 -90 0 0 {name=p18 lab=DOUT}
C {storage_cell.sym} 0 0 0 0 {name=xleft[31:0]}
C {lab_pin.sym} -60 -40 0 0 {name=l_xleft_0 lab=BLL}
C {lab_pin.sym} -60 -20 0 0 {name=l_xleft_1 lab=WLL[62:0:2]}
C {lab_pin.sym} -60 0 0 0 {name=l_xleft_2 lab=WLL[63:1:2]}
C {lab_pin.sym} -60 20 0 0 {name=l_xleft_3 lab=PLATE}
C {lab_pin.sym} -60 40 0 0 {name=l_xleft_4 lab=VSS}
C {storage_cell.sym} 0 300 0 0 {name=xleft_dummy}
C {lab_pin.sym} -60 260 0 0 {name=l_xleft_dummy_0 lab=BLL}
C {lab_pin.sym} -60 280 0 0 {name=l_xleft_dummy_1 lab=DWL}
C {lab_pin.sym} -60 300 0 0 {name=l_xleft_dummy_2 lab=VWLL}
C {lab_pin.sym} -60 320 0 0 {name=l_xleft_dummy_3 lab=PLATE}
C {lab_pin.sym} -60 340 0 0 {name=l_xleft_dummy_4 lab=VSS}
C {sense_amp.sym} 500 0 0 0 {name=xsense}
C {lab_pin.sym} 400 -110 0 0 {name=l_xsense_0 lab=BLL}
C {lab_pin.sym} 400 -90 0 0 {name=l_xsense_1 lab=BLR}
C {lab_pin.sym} 400 -70 0 0 {name=l_xsense_2 lab=PRE}
C {lab_pin.sym} 400 -50 0 0 {name=l_xsense_3 lab=EQ}
C {lab_pin.sym} 400 -30 0 0 {name=l_xsense_4 lab=SENSE_SMALL}
C {lab_pin.sym} 400 -10 0 0 {name=l_xsense_5 lab=SENSE_LARGE}
C {lab_pin.sym} 400 10 0 0 {name=l_xsense_6 lab=WE}
C {lab_pin.sym} 400 30 0 0 {name=l_xsense_7 lab=DIN}
C {lab_pin.sym} 400 50 0 0 {name=l_xsense_8 lab=DIN_B}
C {lab_pin.sym} 400 70 0 0 {name=l_xsense_9 lab=VR}
C {lab_pin.sym} 400 90 0 0 {name=l_xsense_10 lab=VDD}
C {lab_pin.sym} 400 110 0 0 {name=l_xsense_11 lab=VSS}
C {lab_pin.sym} 600 -110 0 1 {name=l_xsense_12 lab=RESET}
C {lab_pin.sym} 600 -90 0 1 {name=l_xsense_13 lab=SET}
C {data_io.sym} 500 450 0 0 {name=xdata_io}
C {lab_pin.sym} 400 410 0 0 {name=l_xdata_io_0 lab=DIN}
C {lab_pin.sym} 400 430 0 0 {name=l_xdata_io_1 lab=RESET}
C {lab_pin.sym} 400 450 0 0 {name=l_xdata_io_2 lab=SET}
C {lab_pin.sym} 400 470 0 0 {name=l_xdata_io_3 lab=SENSE_LARGE}
C {lab_pin.sym} 400 490 0 0 {name=l_xdata_io_4 lab=VDD}
C {lab_pin.sym} 400 510 0 0 {name=l_xdata_io_5 lab=VSS}
C {lab_pin.sym} 600 410 0 1 {name=l_xdata_io_6 lab=DIN_B}
C {lab_pin.sym} 600 430 0 1 {name=l_xdata_io_7 lab=DOUT}
C {storage_cell.sym} 1000 300 0 0 {name=xright_dummy}
C {lab_pin.sym} 940 260 0 0 {name=l_xright_dummy_0 lab=BLR}
C {lab_pin.sym} 940 280 0 0 {name=l_xright_dummy_1 lab=DWR}
C {lab_pin.sym} 940 300 0 0 {name=l_xright_dummy_2 lab=VWLL}
C {lab_pin.sym} 940 320 0 0 {name=l_xright_dummy_3 lab=PLATE}
C {lab_pin.sym} 940 340 0 0 {name=l_xright_dummy_4 lab=VSS}
C {storage_cell.sym} 1000 0 0 0 {name=xright[31:0]}
C {lab_pin.sym} 940 -40 0 0 {name=l_xright_0 lab=BLR}
C {lab_pin.sym} 940 -20 0 0 {name=l_xright_1 lab=WLR[62:0:2]}
C {lab_pin.sym} 940 0 0 0 {name=l_xright_2 lab=WLR[63:1:2]}
C {lab_pin.sym} 940 20 0 0 {name=l_xright_3 lab=PLATE}
C {lab_pin.sym} 940 40 0 0 {name=l_xright_4 lab=VSS}
