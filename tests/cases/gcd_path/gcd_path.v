// gcd_path: the combinational part of five setup paths of the ORFS gcd
// design (sky130hd, 6_final.v/6_final.spef of the routed flow), from the
// launching flop's Q net (an input port) to the capturing flop's D net (an
// output port). Every other pin on a path net is kept as its real cell, its
// output an unloaded output port. Names: 6_final.v's, with '/' and other
// non-identifier characters as '_' (_119___164_ is _119_/_164_, the ALU).
// See README.md.
module gcd_path (
  // launching flops' Q nets
  input _034_, net38,
  // side inputs (path cells: set_case_analysis in gcd_path.sdc; other loads: free)
  input _119___029_, _119___085_, _119___032_, _119___028_, _119___026_, _119___036_,
    _119___018_, _119___015_, _119___068_, _119___075_, net224, net293,
    net195, _043_, net214, net48, _052_, net221,
    net42, _079_, net234, net14, _019_, net8,
    net3, _119__net319, _119___076_, _119___077_, _119___023_, _119___017_,
    _119___084_, _119___012_, _037_, net215, net47, net222,
    net41, net219, net253, net216, net46, _002_,
    net37, net240, net231, net29, net232, net28,
    net237, net5, net233, net25, net230, net30,
    net228, net31, net226, net33, net225, net34,
    net238, net4, net235, net9, _020_, net7,
    net227, net32, net236, net6,
  // capturing flops' D nets
  output _044_, _053_, _080_, _088_, _101_,
  // outputs of the other loads (unloaded)
  output _087_, _119___030_, _119__net367, _119___078_, _119__net259, _119___086_,
    _119__net333, _119__net270, _119__net329, net156, net160, _038_,
    net159, net158, _048_, _075_, _084_, _045_,
    _040_, net373, _103_, _041_, net302, _091_,
    _090_, _098_, _089_, _092_, _093_, _095_,
    _096_, _097_, _039_, _100_, _094_, _099_
);
  wire _119___035_, _119___031_, _119___034_, _119__net173, _119___037_, _119___038_, _119__net256, _032_, net155, _042_, net157, _051_, _078_, net243, net299, net242, net298, net241;
  // path 1: dpath.a_reg.out[0]$_DFFE_PP_ -> dpath.a_reg.out[0]$_DFFE_PP_ (kit tt arrival 2.7798 ns at D in 6_final)
  sky130_fd_sc_hd__clkinv_1 _119___164_ (.A(_034_), .Y(_119___035_));
  sky130_fd_sc_hd__maj3_2 _119___160_ (.A(_119___035_), .B(_119___029_), .C(_119___085_), .X(_119___031_));
  sky130_fd_sc_hd__o21ai_4 _119___163_ (.A1(_119___032_), .A2(_119___031_), .B1(_119___028_), .Y(_119___034_));
  sky130_fd_sc_hd__buf_6 _119__place157 (.A(_119___034_), .X(_119__net173));
  sky130_fd_sc_hd__a21oi_4 _119___166_ (.A1(_119__net173), .A2(_119___026_), .B1(_119___036_), .Y(_119___037_));
  sky130_fd_sc_hd__o21ai_2 _119___167_ (.A1(_119___018_), .A2(_119___037_), .B1(_119___015_), .Y(_119___038_));
  sky130_fd_sc_hd__buf_4 _119__rebuffer238 (.A(_119___038_), .X(_119__net256));
  sky130_fd_sc_hd__a21o_4 _119___205_ (.A1(_119___068_), .A2(_119__net256), .B1(_119___075_), .X(_032_));
  sky130_fd_sc_hd__buf_12 place139 (.A(_032_), .X(net155));
  sky130_fd_sc_hd__mux2i_4 _127_ (.A0(net224), .A1(net293), .S(net155), .Y(_042_));
  sky130_fd_sc_hd__o21ai_1 _129_ (.A1(net195), .A2(_042_), .B1(_043_), .Y(_044_));
  // path 2: dpath.a_reg.out[0]$_DFFE_PP_ -> dpath.a_reg.out[3]$_DFFE_PP_ (kit tt arrival 2.7077 ns at D in 6_final)
  sky130_fd_sc_hd__buf_6 place141 (.A(_032_), .X(net157));
  sky130_fd_sc_hd__mux2i_1 _136_ (.A0(net214), .A1(net48), .S(net157), .Y(_051_));
  sky130_fd_sc_hd__o21ai_1 _138_ (.A1(net195), .A2(_051_), .B1(_052_), .Y(_053_));
  // path 3: dpath.a_reg.out[0]$_DFFE_PP_ -> dpath.a_reg.out[12]$_DFFE_PP_ (kit tt arrival 2.6837 ns at D in 6_final)
  sky130_fd_sc_hd__mux2i_1 _163_ (.A0(net221), .A1(net42), .S(net155), .Y(_078_));
  sky130_fd_sc_hd__o21ai_1 _165_ (.A1(net195), .A2(_078_), .B1(_079_), .Y(_080_));
  // path 4: ctrl.state.out[0]$_DFF_P_ -> dpath.b_reg.out[1]$_DFFE_PP_ (kit tt arrival 1.3406 ns at D in 6_final)
  sky130_fd_sc_hd__buf_12 place225 (.A(net38), .X(net243));
  sky130_fd_sc_hd__buf_8 rebuffer281 (.A(net243), .X(net299));
  sky130_fd_sc_hd__buf_12 place224 (.A(net299), .X(net242));
  sky130_fd_sc_hd__mux2_4 _173_ (.A0(net234), .A1(net14), .S(net242), .X(_088_));
  // path 5: ctrl.state.out[0]$_DFF_P_ -> dpath.b_reg.out[14]$_DFFE_PP_ (kit tt arrival 1.3163 ns at D in 6_final)
  sky130_fd_sc_hd__buf_12 rebuffer280 (.A(net243), .X(net298));
  sky130_fd_sc_hd__buf_6 place223 (.A(net298), .X(net241));
  sky130_fd_sc_hd__mux2_4 _186_ (.A0(_019_), .A1(net8), .S(net241), .X(_101_));
  // other loads of the path nets
  sky130_fd_sc_hd__mux2_4 _172_ (.A0(_034_), .A1(net3), .S(net242), .X(_087_));
  sky130_fd_sc_hd__xnor2_4 _119___159_ (.A(_119___035_), .B(_119__net319), .Y(_119___030_));
  sky130_fd_sc_hd__buf_4 _119__rebuffer349 (.A(_119___031_), .X(_119__net367));
  sky130_fd_sc_hd__o211ai_1 _119___211_ (.A1(_119___031_), .A2(_119___076_), .B1(_119___077_), .C1(_119___023_), .Y(_119___078_));
  sky130_fd_sc_hd__buf_6 _119__rebuffer241 (.A(_119___031_), .X(_119__net259));
  sky130_fd_sc_hd__a221oi_2 _119___222_ (.A1(_119___036_), .A2(_119___017_), .B1(_119___084_), .B2(_119___034_), .C1(_119___012_), .Y(_119___086_));
  sky130_fd_sc_hd__buf_6 _119__rebuffer315 (.A(_119__net173), .X(_119__net333));
  sky130_fd_sc_hd__buf_6 _119__rebuffer252 (.A(_119___037_), .X(_119__net270));
  sky130_fd_sc_hd__buf_4 _119__rebuffer311 (.A(_119___038_), .X(_119__net329));
  sky130_fd_sc_hd__buf_6 place140 (.A(_032_), .X(net156));
  sky130_fd_sc_hd__buf_12 place144 (.A(_032_), .X(net160));
  sky130_fd_sc_hd__o21bai_4 _123_ (.A1(_037_), .A2(_032_), .B1_N(net299), .Y(_038_));
  sky130_fd_sc_hd__buf_6 place143 (.A(_032_), .X(net159));
  sky130_fd_sc_hd__buf_6 place142 (.A(_032_), .X(net158));
  sky130_fd_sc_hd__mux2i_1 _133_ (.A0(net215), .A1(net47), .S(net155), .Y(_048_));
  sky130_fd_sc_hd__mux2i_1 _160_ (.A0(net222), .A1(net41), .S(net155), .Y(_075_));
  sky130_fd_sc_hd__mux2i_1 _169_ (.A0(net219), .A1(net253), .S(net155), .Y(_084_));
  sky130_fd_sc_hd__mux2i_1 _130_ (.A0(net216), .A1(net46), .S(net157), .Y(_045_));
  sky130_fd_sc_hd__or2_4 _125_ (.A(_002_), .B(net38), .X(_040_));
  sky130_fd_sc_hd__buf_4 rebuffer355 (.A(net243), .X(net373));
  sky130_fd_sc_hd__nor2b_1 _189_ (.A(net299), .B_N(net37), .Y(_103_));
  sky130_fd_sc_hd__nand2b_1 _126_ (.A_N(net299), .B(net240), .Y(_041_));
  sky130_fd_sc_hd__buf_6 rebuffer284 (.A(net299), .X(net302));
  sky130_fd_sc_hd__mux2_4 _176_ (.A0(net231), .A1(net29), .S(net242), .X(_091_));
  sky130_fd_sc_hd__mux2_4 _175_ (.A0(net232), .A1(net28), .S(net242), .X(_090_));
  sky130_fd_sc_hd__mux2_4 _183_ (.A0(net237), .A1(net5), .S(net242), .X(_098_));
  sky130_fd_sc_hd__mux2_4 _174_ (.A0(net233), .A1(net25), .S(net242), .X(_089_));
  sky130_fd_sc_hd__mux2_4 _177_ (.A0(net230), .A1(net30), .S(net242), .X(_092_));
  sky130_fd_sc_hd__mux2_4 _178_ (.A0(net228), .A1(net31), .S(net242), .X(_093_));
  sky130_fd_sc_hd__mux2_4 _180_ (.A0(net226), .A1(net33), .S(net298), .X(_095_));
  sky130_fd_sc_hd__mux2_4 _181_ (.A0(net225), .A1(net34), .S(net298), .X(_096_));
  sky130_fd_sc_hd__mux2_4 _182_ (.A0(net238), .A1(net4), .S(net298), .X(_097_));
  sky130_fd_sc_hd__mux2_4 _124_ (.A0(net235), .A1(net9), .S(net298), .X(_039_));
  sky130_fd_sc_hd__mux2_4 _185_ (.A0(_020_), .A1(net7), .S(net298), .X(_100_));
  sky130_fd_sc_hd__mux2_4 _179_ (.A0(net227), .A1(net32), .S(net298), .X(_094_));
  sky130_fd_sc_hd__mux2_4 _184_ (.A0(net236), .A1(net6), .S(net241), .X(_099_));
endmodule
