# tsense device sizes (hand-set; multat size writes this file from the solver issue on)
# Each device: type, unit W and L in um, unit count, and its nets as D G S B.
# A device of n units is n equal instances in the netlist and n gates in the layout.

set sizes {
    tsense_bias {
        MbP1  {pfet 5 2   1 {vc vbp VDD VDD}}
        MbP2  {pfet 5 2   1 {vbp vbp VDD VDD}}
        MS2   {pfet 5 4   1 {x vc VDD VDD}}
        MbN1  {nfet 5 2   1 {vbn vbn VSS VSS}}
        MbN3  {nfet 5 1   3 {vc vc vbn VSS}}
        MbN2  {nfet 5 2   4 {vbp vbn vr VSS}}
        MS1   {nfet 5 0.5 1 {vbp x VSS VSS}}
        MS3   {nfet 5 2   1 {x vbn VSS VSS}}
        MS4   {nfet 5 0.5 1 {VDD x vbn VSS}}
        Rb    {xhigh_po 0.35 100 10 {vr VSS VSS}}
    }
    tsense_ptat {
        MP1   {nfet 5 16  2  {v1 g1 VSS VSS}}
        MP2   {nfet 5 1   10 {g1 g1 v1 VSS}}
        MP3   {nfet 5 16  2  {g2 g2 v1 VSS}}
        MP4   {nfet 5 1   10 {VDD g2 vptat VSS}}
        MN5   {nfet 5 2   1  {vptat vbn VSS VSS}}
        MPS1  {pfet 5 2   1  {g1 vbp VDD VDD}}
        MPS2  {pfet 5 2   1  {g2 vbp VDD VDD}}
    }
}

# ports, in netlist order
set ports {
    tsense_bias {VDD VSS vbp vbn}
    tsense_ptat {VDD VSS vbp vbn vptat}
}

# layout rows, left to right; D is a dummy tied to the row's rail
set rows {
    tsense_bias {
        {pfet {D MS2 MbP1 MbP2 D}}
        {nfet {D MS1 MS4 MS3 D MbN3 MbN3 MbN3 D}}
        {nfet {D MbN2 MbN2 MbN1 MbN2 MbN2 D}}
    }
    tsense_ptat {
        {pfet {D MPS1 MPS2 D}}
        {nfet {D MN5 D}}
        {nfet {D MP2 MP4 MP2 MP4 MP2 MP4 MP2 MP4 MP2 MP4 MP1 MP3 MP3 MP1 MP4 MP2 MP4 MP2 MP4 MP2 MP4 MP2 MP4 MP2 D}}
    }
}

# xhigh_po of 0.35 um drawn as one serpentine of nx segments of l each;
# every bend adds 0.53 um to the extracted length
set bend_um 0.53
