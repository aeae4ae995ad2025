* Talbit input driver: 32 held levels around the stage's own vcm
* Level n (x = (n - 15.5) 18.75 mV) is applied at 10 + 5n ns, as its tracking phase starts, and held for one
* period; the driver returns to zero at 170 ns.
Ecm drive_cm 0 vcm 0 1
Vlevel_p level_p drive_cm pwl(0 -0.1453125 10n -0.1453125
+ 10.04n -0.1453125 15n -0.1453125 15.04n -0.1359375 20n -0.1359375 20.04n -0.1265625 25n -0.1265625
+ 25.04n -0.1171875 30n -0.1171875 30.04n -0.1078125 35n -0.1078125 35.04n -0.0984375 40n -0.0984375
+ 40.04n -0.0890625 45n -0.0890625 45.04n -0.0796875 50n -0.0796875 50.04n -0.0703125 55n -0.0703125
+ 55.04n -0.0609375 60n -0.0609375 60.04n -0.0515625 65n -0.0515625 65.04n -0.0421875 70n -0.0421875
+ 70.04n -0.0328125 75n -0.0328125 75.04n -0.0234375 80n -0.0234375 80.04n -0.0140625 85n -0.0140625
+ 85.04n -0.0046875 90n -0.0046875 90.04n 0.0046875 95n 0.0046875 95.04n 0.0140625 100n 0.0140625
+ 100.04n 0.0234375 105n 0.0234375 105.04n 0.0328125 110n 0.0328125 110.04n 0.0421875 115n 0.0421875
+ 115.04n 0.0515625 120n 0.0515625 120.04n 0.0609375 125n 0.0609375 125.04n 0.0703125 130n 0.0703125
+ 130.04n 0.0796875 135n 0.0796875 135.04n 0.0890625 140n 0.0890625 140.04n 0.0984375 145n 0.0984375
+ 145.04n 0.1078125 150n 0.1078125 150.04n 0.1171875 155n 0.1171875 155.04n 0.1265625 160n 0.1265625
+ 160.04n 0.1359375 165n 0.1359375 165.04n 0.1453125 170n 0.1453125 170.04n 0)
Vlevel_n level_n drive_cm pwl(0 0.1453125 10n 0.1453125
+ 10.04n 0.1453125 15n 0.1453125 15.04n 0.1359375 20n 0.1359375 20.04n 0.1265625 25n 0.1265625
+ 25.04n 0.1171875 30n 0.1171875 30.04n 0.1078125 35n 0.1078125 35.04n 0.0984375 40n 0.0984375
+ 40.04n 0.0890625 45n 0.0890625 45.04n 0.0796875 50n 0.0796875 50.04n 0.0703125 55n 0.0703125
+ 55.04n 0.0609375 60n 0.0609375 60.04n 0.0515625 65n 0.0515625 65.04n 0.0421875 70n 0.0421875
+ 70.04n 0.0328125 75n 0.0328125 75.04n 0.0234375 80n 0.0234375 80.04n 0.0140625 85n 0.0140625
+ 85.04n 0.0046875 90n 0.0046875 90.04n -0.0046875 95n -0.0046875 95.04n -0.0140625 100n -0.0140625
+ 100.04n -0.0234375 105n -0.0234375 105.04n -0.0328125 110n -0.0328125 110.04n -0.0421875 115n -0.0421875
+ 115.04n -0.0515625 120n -0.0515625 120.04n -0.0609375 125n -0.0609375 125.04n -0.0703125 130n -0.0703125
+ 130.04n -0.0796875 135n -0.0796875 135.04n -0.0890625 140n -0.0890625 140.04n -0.0984375 145n -0.0984375
+ 145.04n -0.1078125 150n -0.1078125 150.04n -0.1171875 155n -0.1171875 155.04n -0.1265625 160n -0.1265625
+ 160.04n -0.1359375 165n -0.1359375 165.04n -0.1453125 170n -0.1453125 170.04n 0)
