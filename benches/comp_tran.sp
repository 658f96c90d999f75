comp_tran: idac + comp at code 13 (nominal): rising and falling thresholds, hysteresis, delay, edges on a noisy crossing
* Ipsi comes from bench current sources into IPSI, on top of the real subtractor's output: bpf and neo_core
* at rest (x at VCM) drive IPSI as in the chip. C4..C0 reach idac through kit sg13g2_buf_1 cells; DET drives one.
Vdd vdd 0 {vdd}
.param ramp=1 step=0 noisy=0 i0=0 i1=0
* bias block stand-ins: 10 nA sunk out of IU and out of comp's IB, nominal sinks for bpf and neo_core
Iu iu 0 10n
Icb cib 0 10n
Ilpf ibl 0 10n
Id1 ibd1 0 25n
Id2 ibd2 0 25n
Im1 ibm1 0 50n
Im2 ibm2 0 50n
* code 13: C3, C2 and C0 high
Vc4 c4s 0 0
Vc3 c3s 0 {vdd}
Vc2 c2s 0 {vdd}
Vc1 c1s 0 0
Vc0 c0s 0 {vdd}
xb4 c4 c4s vdd 0 sg13g2_buf_1
xb3 c3 c3s vdd 0 sg13g2_buf_1
xb2 c2 c2s vdd 0 sg13g2_buf_1
xb1 c1 c1s vdd 0 sg13g2_buf_1
xb0 c0 c0s vdd 0 sg13g2_buf_1
x1 vdd 0 iu c4 c3 c2 c1 c0 hys ith idac
xc vdd 0 ipsi ith cib det hys comp
* DET's load: one kit buffer
xbd detb det vdd 0 sg13g2_buf_1
* the subtractor: neo_core at rest, x held at VCM through the amplifier's 5 kOhm
Vcm0 vcm0 0 {vdd/2}
Rcm vcm0 vcm 100k
Rsp vcm xp 5k
Rsn vcm xn 5k
xbpf vdd 0 xp xn xfp xfn ibl bpf
xneo vdd 0 xfp xfn vcm ibd1 ibd2 ibm1 ibm2 ipsi neo_core
.include ../spice/neo_core.spice
* Ipsi: slow ramp 0 -> 10 nA -> 0 (5 ms each way, 2 nA/ms: the thresholds at code 13 sit near 5.5 and 7 nA),
* or a step i0 -> i1 at 1 ms (1 us edge)
Iramp vdd ipsi pwl(0 0 0.5m 0 5.5m {10n*ramp} 6.5m {10n*ramp} 11.5m 0)
* The step run's current starts from zero, as the ramp's does: started at i0, its fallback
* operating point stopped on 'timestep too small' at ff_hot.
Istep vdd ipsi pwl(0 0 0.3m {i0*step} 1m {i0*step} 1.001m {i1*step})
* seeded noise, 0.3 nA rms, 50 us a value (scaled by noisy)
Rn nz 0 1
Inoise 0 nz pwl(0.000m 0.231n 0.050m 0.212n 0.100m 0.087n 0.150m -0.388n 0.200m 0.190n 0.250m -0.251n 0.300m 0.095n 0.350m 0.306n 
+ 0.400m -0.086n 0.450m 0.083n 0.500m 0.626n 0.550m -0.099n 0.600m 0.179n 0.650m -0.346n 0.700m -0.081n 0.750m 0.134n 
+ 0.800m 0.293n 0.850m -0.270n 0.900m 0.511n 0.950m 0.521n 1.000m 0.325n 1.050m -0.231n 1.100m -0.580n 1.150m -0.206n 
+ 1.200m -0.164n 1.250m -0.237n 1.300m 0.992n 1.350m 0.295n 1.400m -0.190n 1.450m -0.080n 1.500m 0.535n 1.550m 0.175n 
+ 1.600m -0.017n 1.650m 0.203n 1.700m -0.021n 1.750m 0.213n 1.800m 0.159n 1.850m -0.223n 1.900m 0.290n 1.950m -0.112n 
+ 2.000m 0.166n 2.050m -0.030n 2.100m -0.046n 2.150m 0.224n 2.200m -0.052n 2.250m 0.024n 2.300m 0.077n 2.350m 0.282n 
+ 2.400m -0.393n 2.450m 0.233n 2.500m 0.087n 2.550m 0.248n 2.600m 0.447n 2.650m -0.519n 2.700m 0.062n 2.750m 0.443n 
+ 2.800m 0.098n 2.850m -0.430n 2.900m 0.064n 2.950m -0.289n 3.000m -0.490n 3.050m 0.265n 3.100m 0.093n 3.150m -0.162n 
+ 3.200m 0.427n 3.250m 0.186n 3.300m 0.526n 3.350m -0.227n 3.400m -0.638n 3.450m 0.389n 3.500m -0.114n 3.550m 0.172n 
+ 3.600m -0.174n 3.650m 0.149n 3.700m -0.129n 3.750m -0.267n 3.800m -0.540n 3.850m -0.175n 3.900m 0.121n 3.950m -0.402n 
+ 4.000m -0.284n 4.050m 0.018n 4.100m -0.587n 4.150m -0.225n 4.200m 0.189n 4.250m 0.558n 4.300m -0.043n 4.350m 0.321n 
+ 4.400m -0.142n 4.450m 0.032n 4.500m 0.193n 4.550m -0.452n 4.600m -0.028n 4.650m 0.158n 4.700m 0.299n 4.750m 0.194n 
+ 4.800m -0.367n 4.850m 0.108n 4.900m 0.203n 4.950m -0.031n 5.000m -0.134n 5.050m -0.252n 5.100m -0.272n 5.150m -0.054n 
+ 5.200m -0.629n 5.250m -0.126n 5.300m -0.491n 5.350m -0.570n 5.400m -0.131n 5.450m -0.067n 5.500m -0.275n 5.550m 0.051n 
+ 5.600m -0.001n 5.650m -0.049n 5.700m -0.158n 5.750m 0.335n 5.800m -0.012n 5.850m -0.197n 5.900m 0.095n 5.950m -0.081n 
+ 6.000m 0.022n 6.050m 0.170n 6.100m -0.288n 6.150m -0.494n 6.200m -0.076n 6.250m 0.257n 6.300m 0.302n 6.350m 0.221n 
+ 6.400m -0.071n 6.450m -0.503n 6.500m -0.212n 6.550m -0.152n 6.600m 0.166n 6.650m -0.033n 6.700m 0.253n 6.750m 0.474n 
+ 6.800m 0.379n 6.850m 0.271n 6.900m 0.033n 6.950m 0.176n 7.000m -0.085n 7.050m -0.172n 7.100m -0.369n 7.150m -0.148n 
+ 7.200m -0.434n 7.250m -0.474n 7.300m 0.218n 7.350m -0.188n 7.400m -0.256n 7.450m 0.070n 7.500m 0.842n 7.550m 0.152n 
+ 7.600m 0.193n 7.650m 0.336n 7.700m 0.082n 7.750m -0.305n 7.800m 0.258n 7.850m -0.152n 7.900m -0.039n 7.950m 0.443n 
+ 8.000m -0.151n 8.050m 0.387n 8.100m 0.218n 8.150m 0.113n 8.200m -0.207n 8.250m 0.251n 8.300m 0.308n 8.350m -0.037n 
+ 8.400m -0.156n 8.450m 0.420n 8.500m 0.065n 8.550m 0.320n 8.600m -0.058n 8.650m 0.328n 8.700m 0.058n 8.750m -0.396n 
+ 8.800m 0.367n 8.850m -0.191n 8.900m 0.242n 8.950m 0.351n 9.000m 0.331n 9.050m 0.542n 9.100m -0.318n 9.150m -0.198n 
+ 9.200m 0.379n 9.250m 0.222n 9.300m -0.113n 9.350m -0.300n 9.400m -0.084n 9.450m -0.578n 9.500m -0.106n 9.550m -0.702n 
+ 9.600m 0.502n 9.650m -0.423n 9.700m 0.032n 9.750m -0.364n 9.800m 0.028n 9.850m 0.056n 9.900m 0.320n 9.950m 0.109n 
+ 10.000m 0.428n 10.050m -0.159n 10.100m -0.226n 10.150m 0.628n 10.200m -0.063n 10.250m -0.927n 10.300m 0.578n 10.350m 0.348n 
+ 10.400m 0.273n 10.450m -0.231n 10.500m 0.240n 10.550m -0.537n 10.600m 0.058n 10.650m -0.081n 10.700m -0.214n 10.750m 0.770n 
+ 10.800m 0.030n 10.850m -0.263n 10.900m 0.018n 10.950m -0.137n 11.000m 0.219n 11.050m 0.029n 11.100m 0.321n 11.150m 0.126n 
+ 11.200m -0.008n 11.250m 0.056n 11.300m 0.055n 11.350m -0.328n 11.400m 0.234n 11.450m 0.252n 11.500m -0.065n 11.550m -0.404n 
+ 11.600m -0.123n 11.650m 0.082n 11.700m -0.708n 11.750m -0.251n 11.800m -0.299n 11.850m -0.178n 11.900m -0.268n 11.950m -0.339n 
+ 12.000m 0.341n 12.050m 0.616n 12.100m 0.247n 12.150m -0.010n 12.200m -0.185n 12.250m 0.106n 12.300m 0.021n 12.350m 0.353n 
+ 12.400m -0.411n 12.450m 0.775n 12.500m 0.211n 12.550m -0.295n 12.600m -0.411n 12.650m -0.273n 12.700m -0.170n 12.750m 0.214n 
+ 12.800m 0.065n 12.850m -0.221n 12.900m -0.049n 12.950m 0.233n 13.000m 0.053n 13.050m -0.024n 13.100m 0.257n 13.150m -0.419n 
+ 13.200m 0.575n 13.250m 0.154n 13.300m 0.259n 13.350m -0.265n 13.400m -0.264n 13.450m 0.134n 13.500m 0.267n 13.550m -0.332n 
+ 13.600m 0.207n 13.650m 0.387n 13.700m 0.113n 13.750m -0.229n 13.800m -0.007n 13.850m -0.173n 13.900m -0.205n 13.950m 0.035n 
+ 14.000m 0.026n 14.050m 0.269n 14.100m 0.274n 14.150m 0.628n 14.200m -0.484n 14.250m 0.157n 14.300m 0.294n 14.350m -0.057n 
+ 14.400m -0.118n 14.450m -0.083n 14.500m 0.438n 14.550m -0.099n 14.600m 0.559n 14.650m -0.351n 14.700m 0.641n 14.750m -0.308n 
+ 14.800m 0.176n 14.850m 0.164n 14.900m -0.172n 14.950m 0.380n 15.000m 0.676n 15.050m 0.180n 15.100m -0.016n 15.150m 0.732n 
+ 15.200m 0.116n 15.250m 0.533n 15.300m 0.484n 15.350m -0.189n 15.400m 0.257n 15.450m 0.532n 15.500m -0.182n 15.550m 0.169n 
+ 15.600m -0.083n 15.650m 0.115n 15.700m -0.510n 15.750m -0.045n 15.800m -0.306n 15.850m -0.035n 15.900m 0.173n 15.950m 0.137n 
+ 16.000m -0.149n 16.050m -0.086n 16.100m 0.132n 16.150m -0.179n 16.200m 0.009n 16.250m 0.107n 16.300m 0.286n 16.350m -0.198n 
+ 16.400m 0.060n 16.450m -0.358n 16.500m 0.133n 16.550m -0.301n 16.600m 0.091n 16.650m 0.129n 16.700m -0.111n 16.750m 0.235n 
+ 16.800m -0.653n 16.850m -0.656n 16.900m -0.254n 16.950m -0.123n 17.000m 0.021n 17.050m 0.261n 17.100m 0.323n 17.150m -0.060n 
+ 17.200m 0.164n 17.250m -0.187n 17.300m 0.132n 17.350m 0.036n 17.400m -0.142n 17.450m 0.322n 17.500m -0.379n 17.550m 0.181n 
+ 17.600m 0.219n 17.650m 0.399n 17.700m -0.092n 17.750m 0.895n 17.800m 0.002n 17.850m -0.382n 17.900m 0.272n 17.950m -0.128n 
+ 18.000m -0.284n 18.050m 0.212n 18.100m 0.356n 18.150m -0.234n 18.200m -0.237n 18.250m 0.634n 18.300m -0.190n 18.350m -0.152n 
+ 18.400m -0.424n 18.450m 0.059n 18.500m 0.474n 18.550m 0.338n 18.600m 0.007n 18.650m 0.069n 18.700m -0.113n 18.750m 0.253n 
+ 18.800m -0.048n 18.850m 0.103n 18.900m -0.150n 18.950m 0.272n 19.000m 0.265n 19.050m 0.136n 19.100m 0.169n 19.150m -0.600n 
+ 19.200m -0.058n 19.250m 0.088n 19.300m -0.040n 19.350m -0.419n 19.400m -0.098n 19.450m -0.312n 19.500m 0.834n 19.550m 0.100n 
+ 19.600m -0.055n 19.650m -0.328n 19.700m 0.067n 19.750m 0.185n 19.800m 0.712n 19.850m 0.502n 19.900m 0.229n 19.950m -0.182n 
+ 20.000m 0.252n 20.050m -0.451n 20.100m -0.587n 20.150m -0.055n 20.200m -0.273n 20.250m 0.240n 20.300m 0.028n 20.350m -0.204n 
+ 20.400m 0.283n 20.450m -0.025n 20.500m -0.223n 20.550m 0.409n 20.600m -0.493n 20.650m 0.264n 20.700m -0.101n 20.750m 0.114n 
+ 20.800m -0.082n 20.850m -0.070n 20.900m 0.326n 20.950m 0.191n 21.000m 0.246n)
Gnoise vdd ipsi nz 0 {noisy}
.option noopiter gminsteps=0 srcsteps=0
.save v(det) v(ipsi) v(hys) v(vdd)
.control
set num_threads=1
* The core has no DC operating point at ss_cold; ngspice's fallback, a short transient from zero,
* left DET high for the first 50 us. 3 ms of fallback in 1 us steps settle the core (with 2 us
* steps it stopped at tt), and the measures skip the first 0.4 ms. Newton, gmin and source stepping,
* which fail, are skipped by netlist options (above), which outlive `reset`.
optran 0 0 0 1u 3m 0
echo "figures from the schematics of idac and comp, estimated wire loads, loaded by bpf and by neo_core's extracted layout (capacitance only; its schematic under --schematic), at rest"
* ---- clean ramp: thresholds
tran 2u 12m
let vh = 0.5*v(vdd)[0]
set svh = "$&vh"
meas tran t_up when v(det)=$svh rise=1 td=0.4m
meas tran t_dn when v(det)=$svh fall=1 td=0.4m
let iup = 10*(t_up - 0.5m)/5m
let idn = 10*(11.5m - t_dn)/5m
set su = "$&iup"
set sd = "$&idn"
destroy
let rise_threshold_na = $su
let fall_threshold_na = $sd
let hysteresis_na = rise_threshold_na - fall_threshold_na
echo "rise_threshold_na = $&rise_threshold_na"
echo "fall_threshold_na = $&fall_threshold_na"
echo "hysteresis_na = $&hysteresis_na"
* ---- step from 1 nA below the falling threshold (DET surely low) to 1 nA above the rising threshold
let a0 = (fall_threshold_na - 1)*1e-9
let a1 = (rise_threshold_na + 1)*1e-9
alterparam ramp = 0
alterparam step = 1
alterparam i0 = $&a0
alterparam i1 = $&a1
reset
tran 1u 1.3m
let vh = 0.5*v(vdd)[0]
set svh = "$&vh"
meas tran t_det when v(det)=$svh rise=1 td=0.9m
let dly = (t_det - 1m)*1e6
set sdl = "$&dly"
destroy
echo "delay_us = $sdl"
* ---- noisy slow crossing: DET edges each way
alterparam ramp = 1
alterparam step = 0
alterparam noisy = 1
reset
tran 2u 12m
let vh = 0.5*v(vdd)[0]
let dd = v(det) - vh
let nr = 0
let nf = 0
let k = 1
let len = length(dd)
let tt = time
while k < len
  if tt[k] > 4e-4
    if dd[k-1] < 0
      if dd[k] >= 0
        let nr = nr + 1
      end
    end
    if dd[k-1] >= 0
      if dd[k] < 0
        let nf = nf + 1
      end
    end
  end
  let k = k + 1
end
set snr = "$&nr"
set snf = "$&nf"
destroy
echo "det_rise_edges = $snr"
echo "det_fall_edges = $snf"
.endc
.end
