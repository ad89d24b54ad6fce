# Phase buffer swing below 300 mV at slow

The first phase buffer (2 mA, then 1.7 mA output tail) read 429 mV peak to peak at typical and 401 mV at slow, which looked comfortable. A DC sweep showed the settled swing was only 300 mV at typical and 290 mV at slow. About 60 mV of the peak-to-peak figure was the overshoot that the tail node charge adds after each crossing.

The output loads were lengthened from 2.3 um to 2.65 um for a settled swing of about 340 mV, and the bench now reads the swing at the eye centre, a quarter period after the differential crossing.
