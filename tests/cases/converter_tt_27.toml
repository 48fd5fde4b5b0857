# Digest of 'signoff sim signoff/converter.toml converter --corner tt_27 -j 1' (its --out in a scratch folder) at commit 69ed842 with uncommitted changes, on the extracted netlist: python -m poise_sigma.sizing.converter on the run's converter_record.txt, cells.spice and post.log

[figures]
startup_ns = 15.247
vout_v = 0.85422
ripple_mv = 5.8124
efficiency_pct = 43.18
load_ua = 100.0
input_uw = 197.827
output_uw = 85.4217
vin_applied_ns = 10.01
phase_dead_time_ns = 1.55338
phase_order_mismatches = 0.0
stage_delay_least_ns = 6.29882
stage_delay_most_ns = 7.0043

[window]
start_ns = 1010.0000
stop_ns = 1760.0000

[wiring]
bottom_plate_ff = 86.6496
top_plate_ff = 26.6232
logic_ff = 1228.4381

[turns.input_0]
on_ns = [1029.3405, 1079.3407, 1129.3406, 1179.3407, 1229.3400, 1279.3406, 1329.3404, 1379.3407, 1429.3403, 1479.3406, 1529.3406, 1579.3403, 1629.3405, 1679.3399]
off_ns = [1052.2798, 1102.2797, 1152.2798, 1202.2798, 1252.2796, 1302.2799, 1352.2798, 1402.2798, 1452.2797, 1502.2797, 1552.2797, 1602.2798, 1652.2799, 1702.2803]

[turns.bottom_out_0]
on_ns = [1029.8788, 1079.8790, 1129.8790, 1179.8787, 1229.8779, 1279.8787, 1329.8785, 1379.8787, 1429.8784, 1479.8787, 1529.8786, 1579.8784, 1629.8787, 1679.8779]
off_ns = [1052.9008, 1102.9007, 1152.9009, 1202.9008, 1252.9008, 1302.9008, 1352.9007, 1402.9008, 1452.9007, 1502.9007, 1552.9007, 1602.9008, 1652.9009, 1702.9015]

[turns.top_out_0]
on_ns = [1054.5343, 1104.5342, 1154.5344, 1204.5343, 1254.5337, 1304.5343, 1354.5342, 1404.5338, 1454.5336, 1504.5336, 1554.5342, 1604.5338, 1654.5345, 1704.5344]
off_ns = [1027.6555, 1077.6558, 1127.6557, 1177.6557, 1227.6549, 1277.6556, 1327.6555, 1377.6557, 1427.6553, 1477.6557, 1527.6556, 1577.6553, 1627.6555, 1677.6548]

[turns.ground_0]
on_ns = [1054.4830, 1104.4828, 1154.4829, 1204.4830, 1254.4823, 1304.4831, 1354.4829, 1404.4824, 1454.4822, 1504.4823, 1554.4829, 1604.4824, 1654.4832, 1704.4831]
off_ns = [1027.5830, 1077.5835, 1127.5833, 1177.5833, 1227.5824, 1277.5831, 1327.5830, 1377.5833, 1427.5828, 1477.5832, 1527.5831, 1577.5828, 1627.5830, 1677.5823]

[turns.input_1]
on_ns = [1060.7218, 1110.7224, 1160.7228, 1210.7228, 1260.7212, 1310.7230, 1360.7218, 1410.7220, 1460.7214, 1510.7214, 1560.7218, 1610.7225, 1660.7223, 1710.7219]
off_ns = [1034.4019, 1084.4016, 1134.4010, 1184.3991, 1234.4013, 1284.3984, 1334.3988, 1384.3991, 1434.3982, 1484.3986, 1534.4002, 1584.4006, 1634.4022, 1684.4013]

[turns.bottom_out_1]
on_ns = [1061.3148, 1111.3154, 1161.3158, 1211.3158, 1261.3143, 1311.3160, 1361.3148, 1411.3149, 1461.3143, 1511.3144, 1561.3148, 1611.3154, 1661.3152, 1711.3149]
off_ns = [1035.0777, 1085.0770, 1135.0766, 1185.0749, 1235.0766, 1285.0742, 1335.0745, 1385.0749, 1435.0739, 1485.0743, 1535.0760, 1585.0761, 1635.0777, 1685.0772]

[turns.top_out_1]
on_ns = [1036.6829, 1086.6822, 1136.6817, 1186.6800, 1236.6819, 1286.6793, 1336.6796, 1386.6800, 1436.6790, 1486.6796, 1536.6812, 1586.6813, 1636.6828, 1686.6822]
off_ns = [1059.0624, 1109.0631, 1159.0637, 1209.0637, 1259.0622, 1309.0638, 1359.0624, 1409.0628, 1459.0622, 1509.0622, 1559.0627, 1609.0631, 1659.0630, 1709.0627]

[turns.ground_1]
on_ns = [1036.6326, 1086.6318, 1136.6313, 1186.6296, 1236.6314, 1286.6289, 1336.6292, 1386.6296, 1436.6286, 1486.6291, 1536.6307, 1586.6308, 1636.6324, 1686.6318]
off_ns = [1058.9892, 1108.9899, 1158.9906, 1208.9900, 1258.9893, 1308.9902, 1358.9892, 1408.9896, 1458.9895, 1508.9891, 1558.9890, 1608.9900, 1658.9898, 1708.9895]

[turns.input_2]
on_ns = [1042.4694, 1092.4689, 1142.4682, 1192.4669, 1242.4688, 1292.4662, 1342.4665, 1392.4669, 1442.4658, 1492.4661, 1542.4678, 1592.4678, 1642.4692, 1692.4690]
off_ns = [1066.0358, 1116.0372, 1166.0380, 1216.0387, 1266.0367, 1316.0390, 1366.0358, 1416.0381, 1466.0366, 1516.0366, 1566.0348, 1616.0386, 1666.0383, 1716.0378]

[turns.bottom_out_2]
on_ns = [1043.0624, 1093.0617, 1143.0612, 1193.0599, 1243.0618, 1293.0592, 1343.0595, 1393.0599, 1443.0588, 1493.0591, 1543.0608, 1593.0607, 1643.0621, 1693.0621]
off_ns = [1066.7116, 1116.7130, 1166.7137, 1216.7144, 1266.7124, 1316.7147, 1366.7115, 1416.7138, 1466.7117, 1516.7123, 1566.7105, 1616.7143, 1666.7140, 1716.7135]

[turns.top_out_2]
on_ns = [1068.3168, 1118.3181, 1168.3190, 1218.3197, 1268.3175, 1318.3203, 1368.3167, 1418.3188, 1468.3168, 1518.3174, 1568.3156, 1618.3196, 1668.3190, 1718.3186]
off_ns = [1040.8102, 1090.8097, 1140.8089, 1190.8077, 1240.8096, 1290.8070, 1340.8073, 1390.8076, 1440.8066, 1490.8069, 1540.8086, 1590.8085, 1640.8100, 1690.8098]

[turns.ground_2]
on_ns = [1068.2663, 1118.2678, 1168.2686, 1218.2693, 1268.2670, 1318.2698, 1368.2662, 1418.2684, 1468.2663, 1518.2669, 1568.2651, 1618.2693, 1668.2686, 1718.2681]
off_ns = [1040.7372, 1090.7367, 1140.7357, 1190.7347, 1240.7363, 1290.7339, 1340.7343, 1390.7344, 1440.7336, 1490.7336, 1540.7355, 1590.7352, 1640.7367, 1690.7365]

[turns.input_3]
on_ns = [1074.0245, 1124.0254, 1174.0256, 1224.0261, 1274.0246, 1324.0276, 1374.0245, 1424.0264, 1474.0239, 1524.0243, 1574.0232, 1624.0256, 1674.0269, 1724.0262]
off_ns = [1047.4821, 1097.4809, 1147.4803, 1197.4791, 1247.4790, 1297.4782, 1347.4786, 1397.4791, 1447.4779, 1497.4784, 1547.4799, 1597.4800, 1647.4821, 1697.4800]

[turns.bottom_out_3]
on_ns = [1074.6174, 1124.6183, 1174.6185, 1224.6190, 1274.6175, 1324.6204, 1374.6173, 1424.6193, 1474.6167, 1524.6171, 1574.6161, 1624.6184, 1674.6198, 1724.6192]
off_ns = [1048.1575, 1098.1566, 1148.1561, 1198.1550, 1248.1545, 1298.1539, 1348.1543, 1398.1546, 1448.1541, 1498.1539, 1548.1558, 1598.1554, 1648.1579, 1698.1555]

[turns.top_out_3]
on_ns = [1049.7617, 1099.7608, 1149.7601, 1199.7591, 1249.7587, 1299.7580, 1349.7584, 1399.7589, 1449.7579, 1499.7581, 1549.7599, 1599.7596, 1649.7620, 1699.7598]
off_ns = [1072.3674, 1122.3683, 1172.3686, 1222.3690, 1272.3677, 1322.3705, 1372.3674, 1422.3693, 1472.3668, 1522.3672, 1572.3661, 1622.3685, 1672.3699, 1722.3692]

[turns.ground_3]
on_ns = [1049.7113, 1099.7103, 1149.7098, 1199.7087, 1249.7084, 1299.7076, 1349.7081, 1399.7084, 1449.7075, 1499.7077, 1549.7096, 1599.7092, 1649.7117, 1699.7096]
off_ns = [1072.2942, 1122.2950, 1172.2954, 1222.2957, 1272.2944, 1322.2973, 1372.2941, 1422.2961, 1472.2935, 1522.2939, 1572.2928, 1622.2953, 1672.2966, 1722.2959]
